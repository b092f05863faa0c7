Rejection of ripple on the analog rail

.include fixture.inc

* RF and template ports quiet behind 50 ohm
Rrf rf 0 50
Rtmpl tmpl 0 50

.control
alter @vvcc[acmag] = 1
ac dec 20 1meg 200meg
let ripple = db(v(out) - v(ref))
meas ac ripple_50m_db find ripple at=50meg
let psrr_50m_db = -ripple_50m_db
echo "psrr_50m_db = $&psrr_50m_db"
.endc
.end
