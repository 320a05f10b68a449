* unity-gain frequency and phase margin of the loop gain m_t in the current ac plot
* m_t is positive at the sweep's first point (1 hz) for negative feedback; a loop of the wrong sign, or one
* with no crossing, leaves m_pm at -1000
* m_ugf1 and m_ugf are the first and the last falling crossing of 0 db, m_pm the smaller margin of the two;
* m_ugf stays the last crossing either way, and a rising crossing between them is not read
let m_tdb = db(m_t)
let m_tph = cph(m_t) * 180 / pi
let m_ugf = -1
let m_ugf1 = -1
let m_pm = -1000
let m_tlow = real(m_t[0])
meas ac m_ugf1 when m_tdb=0 fall=1
meas ac m_ugf when m_tdb=0 fall=last
if m_ugf > 0 and m_ugf1 > 0 and m_tlow > 0
  meas ac m_ph1 find m_tph at=m_ugf1
  meas ac m_ph2 find m_tph at=m_ugf
  let m_pm = 180 + m_ph1
  if 180 + m_ph2 < m_pm
    let m_pm = 180 + m_ph2
  end
end
