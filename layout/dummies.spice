* ota: dummies drawn beside a drain, gate and far stripe on the source, for lvs only
xdummy1 d1 cs cs cs sky130_fd_pr__pfet_01v8_lvt L=2 W=9 m=2
xdummy2 d2 cs cs cs sky130_fd_pr__pfet_01v8_lvt L=2 W=9 m=2
xdummy3 sqd spa spa spa sky130_fd_pr__pfet_01v8_lvt L=4 W=2 m=1
xdummy4 sqd spb spb spb sky130_fd_pr__pfet_01v8_lvt L=4 W=2 m=1
