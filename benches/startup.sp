* belvar start-up: bias_gen and the stages after a fast and a slow supply ramp with en low

.include spice/vga_core.spice

* copy a: 1 us supply ramp, en rises at 2 us
vsa vdda 0 pwl(0 0 1u {vdd})
vda vddda 0 pwl(0 0 1u {vddd})
vpa ena_in 0 pulse(0 {vddd} 2u 100p 100p 1 2)
xba ena ena_in vddda 0 sg13g2_buf_1
vpina vdda vdd_cella 0
xa vdd_cella 0 ena ictla ideta iotaa idaca bias_gen

* the stages take ictl and idac, held at maximum gain by the clamp; diode loads hold the other sinks near vdd - 0.6 V
vmca ictla ctla 0
vmda lda ideta 0
xlda lda lda vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2 m=1
vmoa loa iotaa 0
xloa loa loa vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
vmaa laa idaca 0
xcorea vdda 0 vcma vcma outpa outna vctla ctla laa vddda 0
+ vddda 0 0 0 0 0 0 vddda vddda vddda vddda vddda vcma vga_core
xswa 0 vcma vcma vctla outpa outna cmpa_p cmpa_n 0 vddda 0 cal_switch

* copy b: 100 us supply ramp, en rises at 101 us
vsb vddb 0 pwl(0 0 100u {vdd})
vdb vdddb 0 pwl(0 0 100u {vddd})
vpb enb_in 0 pulse(0 {vddd} 101u 100p 100p 1 2)
xbb enb enb_in vdddb 0 sg13g2_buf_1
vpinb vddb vdd_cellb 0
xb vdd_cellb 0 enb ictlb idetb iotab idacb bias_gen

vmcb ictlb ctlb 0
vmdb ldb idetb 0
xldb ldb ldb vddb vddb sg13_lv_pmos w=4u l=0.5u ng=2 m=1
vmob lob iotab 0
xlob lob lob vddb vddb sg13_lv_pmos w=2u l=0.5u ng=1 m=1
vmab lab idacb 0
xcoreb vddb 0 vcmb vcmb outpb outnb vctlb ctlb lab vdddb 0
+ vdddb 0 0 0 0 0 0 vdddb vdddb vdddb vdddb vdddb vcmb vga_core
xswb 0 vcmb vcmb vctlb outpb outnb cmpb_p cmpb_n 0 vdddb 0 cal_switch

.options method=gear reltol=1e-4
.tran 1n 104u 0 5n

.control
set num_threads=1
run

* the core current is read as the drop across its resistor, which is fixed within a run
let vra = v(vdda) - v(xa.rs)
let vrb = v(vddb) - v(xb.rs)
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
meas tran offa_ctl find i(vmca) at=1.9u
meas tran offa_det find i(vmda) at=1.9u
meas tran offa_ota find i(vmoa) at=1.9u
meas tran offa_dac find i(vmaa) at=1.9u
meas tran offb_ctl find i(vmcb) at=100.9u
meas tran offb_det find i(vmdb) at=100.9u
meas tran offb_ota find i(vmob) at=100.9u
meas tran offb_dac find i(vmab) at=100.9u
compose offs values $&offa_ctl $&offa_det $&offa_ota $&offa_dac $&offb_ctl $&offb_det $&offb_ota $&offb_dac
let off_na = vecmax(abs(offs)) * 1e9
echo "off_max_na = $&off_na"

* on state at the end of the run
* idd_ma is the whole supply of copy a, so the current the sink outputs draw through their loads is counted
meas tran i_ctl find i(vmca) at=103.9u
meas tran i_det find i(vmda) at=103.9u
meas tran i_ota find i(vmoa) at=103.9u
meas tran i_dac find i(vmaa) at=103.9u
meas tran i_cell find i(vpina) at=103.9u
meas tran i_sup find i(vsa) at=103.9u
let ictl_ua = i_ctl * 1e6
let idet_ua = i_det * 1e6
let iota_ua = i_ota * 1e6
let idac_ua = i_dac * 1e6
let icell_ma = i_cell * 1e3
let idd_ma = -i_sup * 1e3
echo "ictl_ua = $&ictl_ua"
echo "idet_ua = $&idet_ua"
echo "iota_ua = $&iota_ua"
echo "idac_ua = $&idac_ua"
echo "icell_ma = $&icell_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
