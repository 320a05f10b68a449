op
echo "point 0.5 0.85 1e6 10"
