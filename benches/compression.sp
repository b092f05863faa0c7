Input 1 dB compression at 6.85 GHz

.include fixture.inc

* RF tone at -30 dBm, then from -15 to 0 dBm in 5 dB steps, against a -5 dBm template tone, both behind 50 ohm
* Compression is read from the multiplier's DC difference, which the linear lowpass only scales.
.param arf=0
Vrf rf_source 0 dc 0 sin(0 {2*arf} 6.85e9 0 0 0)
Rrf rf_source rf 50
Vtmpl tmpl_source 0 dc 0 sin(0 0.3557 6.85e9 0 0 0)
Rtmpl tmpl_source tmpl 50

.option method=gear reltol=1e-4
.control
save v(xchannel.outp) v(xchannel.outn)
alterparam arf = 0
reset
tran 2p 12n 0 5p
let loads = v(xchannel.outp) - v(xchannel.outn)
meas tran quiet avg loads from=6n to=12n
set quiet = "$&quiet"
set gain_list = ( )
foreach dbm -30 -15 -10 -5 0
  let peak = sqrt(2*50*1e-3*10^($dbm/10))
  alterparam arf = $&peak
  reset
  tran 2p 12n 0 5p
  let loads = v(xchannel.outp) - v(xchannel.outn)
  meas tran tone avg loads from=6n to=12n
  let gain = 20*log10(abs(tone - ($quiet))/sqrt(2*50*1e-3*10^($dbm/10)))
  set gain_list = ( $gain_list "($&gain)" )
end

* interpolate the input level where the gain falls 1 dB below its -30 dBm value
* compose reads each value in parentheses, or a list of negative numbers becomes one sum
compose gain values $gain_list
compose level values (-30) (-15) (-10) (-5) (0)
let drop = gain[0] - gain
let icp_1db_dbm = 0
let found = 0
let index = 1
while index < 5
  if found = 0
    if drop[index] >= 1
      let icp_1db_dbm = level[index-1] + (1 - drop[index-1])*(level[index] - level[index-1])/(drop[index] - drop[index-1])
      let found = 1
    end
  end
  let index = index + 1
end
if found = 0
  echo "compression: the gain fell less than 1 dB up to 0 dBm, so 0 dBm is printed"
end
echo "icp_1db_dbm = $&icp_1db_dbm"
.endc
.end
