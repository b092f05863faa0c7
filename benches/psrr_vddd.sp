Rejection of ripple on the logic rail

.include supplies.inc

* code 32 held, the high line pulled to the vddd node as the SAR's buffers would, so the
* switches' gates carry the ripple as well
Rcode0 code0 0 1k
Rcode1 code1 0 1k
Rcode2 code2 0 1k
Rcode3 code3 0 1k
Rcode4 code4 0 1k
Rcode5 vddd code5 1k
Rhalf half 0 1k

* RF and template ports quiet behind 50 ohm
Rrf rf 0 50
Rtmpl tmpl 0 50

Xchannel rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd 0 en channel_analog
.include ../spice/channel.spice

.control
* ripple the vddd source alone
alter @vvddd[acmag] = 1
ac dec 20 1meg 200meg
let ripple = db(v(out) - v(ref))
meas ac ripple_50m_db find ripple at=50meg
let psrr_vddd_50m_db = -ripple_50m_db
echo "psrr_vddd_50m_db = $&psrr_vddd_50m_db"
.endc
.end
