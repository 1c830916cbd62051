* trim_dac: all 64 codes at range 01, iup and idn held at the stage 1 source voltage

vsup vdd 0 {vdd}
* bias_gen's idac output, a cascoded sink of 10 uA
iref idac 0 10u
vr0 r0 0 {vddd}
vr1 r1 0 0
vup iup 0 {vdd - 0.4}
vdn idn 0 {vdd - 0.4}

* code as a swept voltage, bits at vddd levels
vcode code 0 0
.func bit(c, weight) {floor((c + 0.5) / weight) - 2 * floor((c + 0.5) / (2 * weight))}
bset5 b5 0 v = {vddd} * bit(v(code), 32)
bset4 b4 0 v = {vddd} * bit(v(code), 16)
bset3 b3 0 v = {vddd} * bit(v(code), 8)
bset2 b2 0 v = {vddd} * bit(v(code), 4)
bset1 b1 0 v = {vddd} * bit(v(code), 2)
bset0 b0 0 v = {vddd} * bit(v(code), 1)
bclr5 bb5 0 v = {vddd} * (1 - bit(v(code), 32))
bclr4 bb4 0 v = {vddd} * (1 - bit(v(code), 16))
bclr3 bb3 0 v = {vddd} * (1 - bit(v(code), 8))
bclr2 bb2 0 v = {vddd} * (1 - bit(v(code), 4))
bclr1 bb1 0 v = {vddd} * (1 - bit(v(code), 2))
bclr0 bb0 0 v = {vddd} * (1 - bit(v(code), 1))

xdut vdd 0 idac r0 r1 b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 iup idn trim_dac

.control
dc vcode 0 63 1
let out = i(vup) - i(vdn)
let fs = out[63] - out[0]
let lsb = fs / 63
let dnl = (out[1,63] - out[0,62]) / lsb - 1
let inl = (out - out[0]) / lsb - vector(64)
let fs_ua = fs * 1e6
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
echo "fs_ua = $&fs_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
.endc
.end
