# block runs at the corner that signoff sets, shared by the loop and model benches
source [file join [file dirname [info script]] measure.tcl]

namespace eval blocks {
    variable root [pwd]
    variable work $::env(SIGNOFF_DIR)
    variable header [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join [pwd] spice vga_core.spice]]

    # the signal path and its bias as in belvar: code 100000, range 01
    variable core_circuit {
vsup vdd 0 {vdd}
ven en 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0
xbias vdd 0 en ictl pbias iota idac bias_gen
xcore vdd 0 inp inn outp outn vctl ictl idac hi lo hi lo lo lo lo lo lo hi hi hi hi hi vcm vga_core
}

    # what belvar hangs on the outputs and the mixer's source resistance
    variable loads {
xrep vdd 0 vset lo pbias cl cq vrp vrn replica
xsq vdd 0 outp outn qp qn cl cq pbias squarer
xdl vdd 0 qp qn vdp vdn pbias lo hi hi lo lo lo lo lo lo hi hi hi hi hi det_load
xota vdd 0 vdp vdn vrp vrn ota_out ota_out iota lo hi error_ota
vset vset 0 0.25
xsw 0 inp inn ota_out ota_out outp outn cmp_p cmp_n lo lo lo hi lo lo lo cal_switch
xcmp vdd 0 lo cmp_p cmp_n cmp_q strongarm
cop outp 0 50f
con outn 0 50f
rip sp inp 50
rin sn inn 50
}
    variable path_circuit [string cat $core_circuit $loads]

    # the detector as belvar has it, at code 100000, with the replica's bias; outp and outn are its inputs
    variable detector_circuit {
vsup vdd 0 {vdd}
ven en 0 {vddd}
vlo lo 0 0
vhi hi 0 {vddd}
vset vset 0 0.25
xbias vdd 0 en ictl pbias iota idac bias_gen
xrep vdd 0 vset lo pbias cl cq vrp vrn replica
xsq vdd 0 outp outn qp qn cl cq pbias squarer
xdl vdd 0 qp qn vdp vdn pbias lo hi hi lo lo lo lo lo lo hi hi hi hi hi det_load
rnc ictl 0 20k
}
}

# writes and runs one deck in the run folder; a failed run or a log that reports a problem stops the bench
proc blocks::run {name body} {
    variable root
    variable work
    variable header
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel "* belvar block run: $name"
    foreach file $header {
        puts $channel ".include $file"
    }
    puts $channel ".options method=gear reltol=1e-4"
    puts $channel $body
    puts $channel ".end"
    close $channel

    set log [file join $work $name.log]
    set errors [file join $work $name.err]
    cd $work
    set failed [catch {exec ngspice -b $path > $log 2> $errors} message]
    cd $root
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set text ""
    foreach file [list $log $errors] {
        set channel [open $file r]
        append text [read $channel]
        close $channel
    }
    set problem [blocks::log_problem $text]
    if {$problem ne ""} {
        error "ngspice reported a problem in $name: $problem"
    }
}

# the first line of a run's output that voids it, or "". gmin stepping may fail on the way to an
# operating point that source stepping then reaches, which is a good one; a transient fallback is not
proc blocks::log_problem {text} {
    foreach line [split $text \n] {
        if {[regexp {gmin stepping failed} $line]} {
            if {![regexp {Source stepping completed} $text]} {
                return $line
            }
            continue
        }
        if {[regexp {Error|error:|failed|Timestep too small|Transient op} $line]} {
            return $line
        }
    }
    return ""
}

proc blocks::table {name} {
    variable work
    return [measure::read_table [file join $work $name]]
}

# chain gain at one frequency against vctl, input common mode at vcm, as {vctls gains}; each
# point's operating point needs gmin stepping, so the plain attempt is skipped
proc blocks::chain_gain {name circuit points frequency} {
    variable work
    blocks::run $name [string cat $circuit [subst -nocommands {
vctl vctl 0 0
vip sp 0 dc 0.33 ac 0.5
vin sn 0 dc 0.33 ac -0.5
.options noopiter gminsteps=0
.control
op
let cm = v(vcm)
alter vip dc = \$&cm
alter vin dc = \$&cm
foreach value $points
  alter vctl dc = \$value
  ac lin 1 $frequency $frequency
  let gain = db(v(outp) - v(outn))
  echo "law \$value \$&gain"
  destroy
end
.endc
}]]
    set vctls {}
    set gains {}
    foreach point [measure::tagged $work $name law] {
        lassign $point v g
        lappend vctls $v
        lappend gains $g
    }
    return [list $vctls $gains]
}

# detector alone from bias_gen, the signal squarer and its load with the replica's bias, driven
# through the stage's load resistance: mean output difference and output common mode against
# differential amplitude, hold seconds at each level, and its waveform in detector.dat; returns
# {levels outputs commons}
proc blocks::detector_sweep {levels hold} {
    variable work
    set pwl "0 [lindex $levels 0]"
    set measures {}
    set t 0.0
    foreach level $levels {
        set next [expr {$t + $hold}]
        append pwl " [expr {$t + 1e-9}] $level $next $level"
        lappend measures "meas tran det_[expr {int($level * 1000)}] avg difference from=[expr {$next - 0.1e-6}] to=$next"
        lappend measures "meas tran cm_[expr {int($level * 1000)}] avg middle from=[expr {$next - 0.1e-6}] to=$next"
        set t $next
    }
    set echoes {}
    foreach level $levels {
        set tag [expr {int($level * 1000)}]
        lappend echoes "echo \"det $level \$&det_$tag \$&cm_$tag\""
    }
    variable detector_circuit
    blocks::run detector [string cat $detector_circuit {bamp amp 0 v = pwl(time, } [join [split $pwl " "] ", "] {)
bop sp 0 v = 0.33 + 0.25*v(amp)*sin(6.283185307*200e6*time)
bon sn 0 v = 0.33 - 0.25*v(amp)*sin(6.283185307*200e6*time)
rop sp outp 440
ron sn outn 440
cop outp 0 50f
con outn 0 50f
.tran 0.2n } $t {
.control
run
let difference = v(vdp) - v(vdn)
let middle = (v(vdp) + v(vdn))/2
} [join $measures \n] "\n" [join $echoes \n] {
set wr_singlescale
set wr_vecnames
wrdata detector.dat difference
.endc
}]

    set outputs {}
    set commons {}
    foreach point [measure::tagged $work detector det] {
        lassign $point level out cm
        lappend outputs $out
        lappend commons $cm
    }
    return [list $levels $outputs $commons]
}

# the error ota at a set point against the replica, with vctl held by a large inductor through the
# closed loop switch at vctl, a value or an expression of node voltages such as 0.9*v(vcm): the
# detector difference vdiff is swept about the detector's output common mode; zeroed shorts the
# replica's input as calibration does
proc blocks::ota_circuit {vset vctl common {zeroed 0}} {
    variable core_circuit
    set hold [expr {$zeroed ? "hi" : "lo"}]
    return [string cat $core_circuit [subst -nocommands {
xsw 0 inp inn vctl ota_out outp outn cmp_p cmp_n lo lo lo hi lo lo lo cal_switch
vip inp 0 0.33
vin inn 0 0.33
vset vset 0 $vset
xrep vdd 0 vset $hold pbias cl cq vrp vrn replica
vcmd cmd 0 $common
vdiff d 0 dc 0 ac 1
edp vdp cmd d 0 0.5
edn vdn cmd d 0 -0.5
xota vdd 0 vdp vdn vrp vrn ota_out vctl iota lo hi error_ota
lhold vctl vm 1e6
vh vm vheld 0
bh vheld 0 v = $vctl
}]]
}

# detector difference at which the ota's output current is zero, its output held at vctl
proc blocks::ota_balance {vset common {zeroed 0} {vctl 0.3}} {
    variable work
    set name [expr {$zeroed ? "balance_zeroed" : "balance_$vset"}]
    blocks::run $name [string cat [blocks::ota_circuit $vset $vctl $common $zeroed] {
.control
dc vdiff -0.03 0.15 0.0005
meas dc zero_current when i(vh)=0
echo "balance $&zero_current"
.endc
}]
    return [lindex [measure::tagged $work $name balance] 0 0]
}
