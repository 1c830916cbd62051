strongarm comparator offset, slow differential ramps at 50 MHz

.param vcm = 0.33
.param span = 3.2m
.param period = 20n
.param ncycles = 24
.param tstart = {3 * period}
.param tramp = {ncycles * period}
.param tstop = {tstart + 2 * tramp + 3 * period}

vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}

* clock through a kit buffer
vclock clk_src 0 pulse(0 {vddd} {period / 2} 200p 200p {period / 2 - 200p} {period})
xclkbuf clk clk_src vddd 0 sg13g2_buf_2

* inputs, -span/2 to +span/2 and back, each side through 1 kohm
vsrcp srcp 0 pwl(0 {vcm - span / 2} {tstart} {vcm - span / 2} {tstart + tramp} {vcm + span / 2} {tstart + 2 * tramp} {vcm - span / 2} {tstop} {vcm - span / 2})
vsrcn srcn 0 pwl(0 {vcm + span / 2} {tstart} {vcm + span / 2} {tstart + tramp} {vcm - span / 2} {tstart + 2 * tramp} {vcm + span / 2} {tstop} {vcm + span / 2})
rsrcp srcp inp 1k
rsrcn srcn inn 1k

xdut vdd 0 clk inp inn q strongarm

* next stage
xload q_load q vddd 0 sg13g2_inv_1

* defined latch state before the first evaluation
.ic v(q) = 0
.options method = gear reltol = 1e-4

* tstep also caps the time step, and 1n keeps a run under two minutes while the edges still get fine steps
.tran 1n {tstop}

.control
set num_threads = 1
run

let difference = v(srcp) - v(srcn)
let half = 0.5 * maximum(v(vdd))
meas tran edge1 when v(clk) = $&half rise = 1
meas tran edge2 when v(clk) = $&half rise = 2
let clock_period = edge2 - edge1

* each trip is judged at the last clock edge before q moved
meas tran q_up when v(q) = $&half rise = 1
let edge_up = edge1 + floor((q_up - edge1) / clock_period) * clock_period
meas tran trip_up find difference at = $&edge_up
meas tran q_down when v(q) = $&half fall = 1 td = $&q_up
let edge_down = edge1 + floor((q_down - edge1) / clock_period) * clock_period
meas tran trip_down find difference at = $&edge_down

let trip_up_mv = 1000 * trip_up
let trip_down_mv = 1000 * trip_down
let offset_mv = abs(trip_up_mv + trip_down_mv) / 2
let delay_up_ns = 1e9 * (q_up - edge_up)
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&delay_up_ns"
.endc

.end
