# full dynamic-range sweep of the verilog-a model at each corner's parameters: the loop settles
# on 20 mVpp from maximum gain, then the input steps to each amplitude
# usage: tclsh scripts/model_sweep.tcl RUNS_FOLDER OSDI OUTPUT_STEM PLOT
source [file join [file dirname [info script]] measure.tcl]

lassign $argv runs osdi stem plot
if {$plot eq ""} {
    error "usage: model_sweep.tcl RUNS_FOLDER OSDI OUTPUT_STEM PLOT"
}
if {![file exists $osdi]} {
    error "no compiled model at $osdi"
}
set osdi [file normalize $osdi]
set amplitudes {0.002 0.005 0.01 0.02 0.045 0.1 0.2 0.5 1.0}
set step 3e-6
set stop 6e-6
set corners {tt ss_hot ss_cold ff_cold}
set runs [file normalize $runs]
set stem [file normalize $stem]
set plot [file normalize $plot]
set home [pwd]
set work [file join $runs sweep]
file mkdir $work

proc simulate {name card amplitude} {
    global work osdi step stop home
    set rise [expr {$step + 1e-9}]
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "* belvar model sweep: $name"
    puts $channel $card
    puts $channel [subst -nocommands {
nmodel in out vctl vset vdet belvar_corner
bamp amp 0 v = pwl(time, 0, 0.02, $step, 0.02, $rise, $amplitude, $stop, $amplitude)
bin in 0 v = 0.5*v(amp)*sin(6.283185307*200e6*time)
vset vset 0 0.25
.save v(out) v(vctl)
.tran 0.05n $stop 0 0.05n
.control
pre_osdi $osdi
run
set wr_singlescale
set wr_vecnames
wrdata $name.dat v(out) v(vctl)
.endc
.end
}]
    close $channel
    set log [file join $work $name.log]
    cd $work
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $home
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^.*(Error|error:|Timestep too small).*$} $text line]} {
        error "the model run $name failed: [expr {$failed ? $message : $line}]"
    }
    return [measure::read_table [file join $work $name.dat]]
}

set rows {}
foreach corner $corners {
    set path [file join $runs spec model $corner model_card.spice]
    if {![file readable $path]} {
        error "no model card for $corner at $path"
    }
    set channel [open $path r]
    set card [string trim [read $channel]]
    close $channel
    foreach amplitude $amplitudes {
        set name ${corner}_[expr {int(round($amplitude * 1e4))}]
        set table [simulate $name $card $amplitude]
        set times [measure::column $table time]
        set envelope [measure::envelope $times [measure::column $table v(out)] 5e-9]
        set start [measure::level $envelope [expr {$step - 0.3e-6}] $step]
        set level [measure::level $envelope [expr {$stop - 0.3e-6}] $stop]
        set settle [measure::settle_time $envelope $step $level 1.0]
        set vctl [lindex [measure::column $table v(vctl)] end]
        lappend rows [list $corner [expr {$amplitude * 1e3}] [expr {$level * 1e3}] [expr {$settle * 1e6}] $vctl [expr {$start * 1e3}]]
        puts [format "%s, %.0f mVpp in: %.1f mVpp out, settled in %.3f us, vctl %.3f V" \
            $corner [expr {$amplitude * 1e3}] [expr {$level * 1e3}] [expr {$settle * 1e6}] $vctl]
    }
}

# table for the record and data for the plot
set channel [open $stem.csv w]
puts $channel "corner,input_mvpp,output_mvpp,settle_us,vctl_v,output_at_20_mvpp"
foreach row $rows {
    puts $channel [join [list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.4g $value}]] ,]
}
close $channel
foreach corner $corners {
    set channel [open [file join $work $corner.plot] w]
    foreach row $rows {
        if {[lindex $row 0] eq $corner} {
            puts $channel [lrange $row 1 3]
        }
    }
    close $channel
}
set run [string map [list $home/ ""] $runs]
exec gnuplot -e "folder='$work'; output='$plot'; run='$run'" [file join [file dirname [info script]] model_sweep_plot.gp]
