* belvar start-up: bias_gen and the stages after a fast and a slow supply ramp with en low

.include spice/vga_core.spice

* bias_gen with every block it feeds, held at maximum gain by the clamp; 0 V sources read the bias currents
.subckt powered vdd vddd en
vpin vdd vdd_cell 0
xbias vdd_cell 0 en ictl idet iota idac bias_gen
vmc ictl ctl 0
vmd idet det 0
vmo iota ota 0
xcore vdd 0 vcm vcm outp outn vctl ctl idac vddd 0
+ vddd 0 0 0 0 0 0 vddd vddd vddd vddd vddd vcm vga_core
xrep vdd 0 vset vddd det cl cq vrp vrn replica
xsq vdd 0 outp outn qp qn cl cq det squarer
xdl vdd 0 qp qn vdp vdn det vddd 0 vddd 0 0 0 0 0 0 vddd vddd vddd vddd vddd det_load
xota vdd 0 vdp vdn vrp vrn ota_out vctl ota vddd 0 error_ota
vset vset 0 0.25
xsw 0 vcm vcm vctl ota_out outp outn cmp_p cmp_n 0 vddd 0 vddd 0 0 0 cal_switch
.ends powered

* copy a: 1 us supply ramp, en rises at 2 us
vsa vdda 0 pwl(0 0 1u {vdd})
vda vddda 0 pwl(0 0 1u {vddd})
vpa ena_in 0 pulse(0 {vddd} 2u 100p 100p 1 2)
xba ena ena_in vddda 0 sg13g2_buf_1
xa vdda vddda ena powered

* copy b: 100 us supply ramp, en rises at 101 us
vsb vddb 0 pwl(0 0 100u {vdd})
vdb vdddb 0 pwl(0 0 100u {vddd})
vpb enb_in 0 pulse(0 {vddd} 101u 100p 100p 1 2)
xbb enb enb_in vdddb 0 sg13g2_buf_1
xb vddb vdddb enb powered

.tran 100n 104u

.control
set num_threads=1
run

* the core current is read as the drop across its resistor, which is fixed within a run
let vra = v(vdda) - v(xa.xbias.rs)
let vrb = v(vddb) - v(xb.xbias.rs)
meas tran vra_end find vra at=103.9u
meas tran vrb_end find vrb at=103.9u
let erra = abs(vra / vra_end - 1)
let errb = abs(vrb / vrb_end - 1)
let halfa = v(vddda) / 2
let halfb = v(vdddb) / 2
meas tran tena when v(ena) = halfa rise=1 td=1.5u
meas tran tenb when v(enb) = halfb rise=1 td=100.5u
meas tran tsa when erra = 0.02 cross=last
meas tran tsb when errb = 0.02 cross=last
let settle_a_us = (tsa - tena) * 1e6
let settle_b_us = (tsb - tenb) * 1e6
if settle_a_us > settle_b_us
  let settle_us = settle_a_us
else
  let settle_us = settle_b_us
end
echo "settle_fast_us = $&settle_a_us"
echo "settle_slow_us = $&settle_b_us"
echo "settle_us = $&settle_us"

* off state just before each en edge
meas tran offa_ctl find i(v.xa.vmc) at=1.9u
meas tran offa_det find i(v.xa.vmd) at=1.9u
meas tran offa_ota find i(v.xa.vmo) at=1.9u
meas tran offb_ctl find i(v.xb.vmc) at=100.9u
meas tran offb_det find i(v.xb.vmd) at=100.9u
meas tran offb_ota find i(v.xb.vmo) at=100.9u
compose offs values $&offa_ctl $&offa_det $&offa_ota $&offb_ctl $&offb_det $&offb_ota
let off_na = vecmax(abs(offs)) * 1e9
echo "off_max_na = $&off_na"

* on state at the end of the run
meas tran i_ctl find i(v.xa.vmc) at=103.9u
meas tran i_det find i(v.xa.vmd) at=103.9u
meas tran i_ota find i(v.xa.vmo) at=103.9u
meas tran i_cell find i(v.xa.vpin) at=103.9u
meas tran i_sup find i(vsa) at=103.9u
let ictl_ua = i_ctl * 1e6
let idet_ua = -i_det * 1e6
let iota_ua = -i_ota * 1e6
let icell_ma = i_cell * 1e3
let idd_ma = -i_sup * 1e3
echo "ictl_ua = $&ictl_ua"
echo "idet_ua = $&idet_ua"
echo "iota_ua = $&iota_ua"
echo "bias_ma = $&icell_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
