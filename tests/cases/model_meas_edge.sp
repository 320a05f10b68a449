* a search step whose measure m_fa finds no edge
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
ac dec 10 1k 1meg
let m_db = db(v(b))
meas ac m_fa when m_db=10 rise=1
echo "done"
.endc
.end
