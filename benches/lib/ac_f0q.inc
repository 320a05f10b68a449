* f0 and q of the bandpass response m_h, -1 where an edge is missing
* the peak is the geometric mean of the two crossings 0.01 dB below the largest sample, exact for a
* response symmetric on a log axis; it needs 1000 points a decade or more
let m_f0 = -1
let m_q = -1
let m_db = db(m_h)
meas ac m_pk max m_db
let m_pk1 = m_pk - 0.01
let m_pk3 = m_pk - 3
let m_fa = -1
let m_fb = -1
let m_fl = -1
let m_fu = -1
meas ac m_fa when m_db=m_pk1 rise=1
meas ac m_fb when m_db=m_pk1 fall=last
meas ac m_fl when m_db=m_pk3 rise=1
meas ac m_fu when m_db=m_pk3 fall=last
if m_fa > 0 and m_fb > m_fa
  let m_f0 = sqrt(m_fa * m_fb)
end
if m_f0 > 0 and m_fl > 0 and m_fu > m_fl
  let m_q = m_f0 / (m_fu - m_fl)
end
