# output and vctl of the system bench; call with data and output set by -e
set terminal pngcairo size 800,450 font ",10"
set termoption noenhanced
set output output
set multiplot layout 2,1
set lmargin 10
set xrange [0:*]
set ylabel "outp - outn (mV)"
unset xlabel
set format x ""
set key off
plot data using ($1*1e6):($2*1e3) every 2 with lines lw 0.5 lc rgb "#1f4e79"
set format x "%g"
set xlabel "time (us)"
set ylabel "vctl (V)"
plot data using ($1*1e6):5 with lines lw 1.5 lc rgb "#a33"
unset multiplot
