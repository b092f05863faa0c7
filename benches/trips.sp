Supply trips of vcc_good and the vddd power-on reset

* bias block with en tied high and its outputs on their real loads
Xbias en vcc vddd 0 vbrf vblo vtail iopamp idac vcc_good bias
Xpor vddd 0 vddd_good por
Ren vddd en 1k
Rrf vbrf rfn 1k
Crf rfn 0 10p
Rlo vblo lon 1k
Clo lon 0 10p
Ctail vtail 0 7p
XMopamp iopamp iopamp 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMdac idac idac 0 0 sg13_hv_nmos w=64u l=16u as=21.8p ad=21.8p ps=129u pd=129u
Cgood vcc_good 0 20f
Cpor vddd_good 0 20f

* vddd rises with vcc off; vcc rises fast to 2.6 V, where a starved comparison could glitch, then
* crosses the trip at 20 mV/us; vddd drops and rises again last; vcc falls through the trip at
* 20 mV/us, then to zero. There the comparator lags its DC trip by 10 mV rising, 25 mV falling.
Vvddd vddd_source 0 pwl(0 0 10u 1.32 50u 1.32 60u 0 70u 1.32)
Rvddd vddd_source vddd 1
Vvcc vcc_source 0 pwl(0 0 10u 0 20u 2.6 45u 3.1 48u 3.6 72u 3.6 75u 3.1 100u 2.6 105u 0)
Rvcc vcc_source vcc 1

.option method=gear reltol=1e-4
.control
save v(vcc) v(vddd) v(vcc_good) v(vddd_good) v(xbias.good_hv) v(xbias.vg_tap)
tran 5n 105u 0 20n uic

* read each supply where its flag crosses half of vddd
meas tran por_rise_v find v(vddd) when v(vddd_good)=0.6 rise=1 from=0 to=10u
meas tran por_fall_v find v(vddd) when v(vddd_good)=0.6 fall=1 from=50u to=60u
meas tran por_rise_late_v find v(vddd) when v(vddd_good)=0.6 rise=1 from=60u to=70u
meas tran vcc_good_rise_v find v(vcc) when v(vcc_good)=0.6 rise=1 from=10u to=50u
meas tran vcc_good_fall_v find v(vcc) when v(vcc_good)=0.6 fall=last from=70u to=105u
let vcc_good_hyst_mv = 1e3*(vcc_good_rise_v - vcc_good_fall_v)
let por_hyst_mv = 1e3*(por_rise_v - por_fall_v)
echo "por_rise_v = $&por_rise_v"
echo "por_rise_late_v = $&por_rise_late_v"
echo "por_fall_v = $&por_fall_v"
echo "vcc_good_rise_v = $&vcc_good_rise_v"
echo "vcc_good_fall_v = $&vcc_good_fall_v"
echo "vcc_good_hyst_mv = $&vcc_good_hyst_mv"
echo "por_hyst_mv = $&por_hyst_mv"
wrdata trips.txt v(vcc) v(vddd) v(vcc_good) v(vddd_good) v(xbias.good_hv) v(xbias.vg_tap)
.endc
.end
