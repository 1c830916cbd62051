# the datasheet's figures; call with data (the folder that datasheet_plots.tcl filled) and doc set by -e
corners = "tt ss_hot ss_cold ff_cold"
set terminal pngcairo size 640,400 font ",10"
set termoption noenhanced
set grid

set output doc."/frequency_response.png"
set logscale x
set xrange [1e6:5e9]
set yrange [-20:25]
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set key bottom left
set title "Signal path at maximum gain, 50 fF and the detector on each output"
plot for [corner in corners] data."/response_".corner.".dat" skip 1 using 1:2 with lines linewidth 1.5 title corner
unset logscale x
set autoscale

set output doc."/offset_trim.png"
set xlabel "mismatch sample (12 a corner: tt, ss_hot, ss_cold, ff_cold)"
set ylabel "input-referred offset (mV)"
set yrange [-0.1:4.0]
set key top left horizontal
set title "Offset magnitude before and after calibration"
plot data."/offsets.dat" using 1:2 with points pointtype 6 pointsize 0.9 title "before trim", \
     data."/offsets.dat" using 1:3 with points pointtype 7 pointsize 0.7 title "after trim", \
     3 with lines dashtype 2 linecolor rgb "#a33" title "limit after trim"

set output doc."/level_trim.png"
set xlabel "mismatch sample (12 a corner: tt, ss_hot, ss_cold, ff_cold)"
set ylabel "regulated level at vset 0.25 V (mVpp)"
set yrange [85:115]
set key top left horizontal
set title "Level after the detector trim, level bench"
plot data."/levels.dat" using 1:2 with points pointtype 7 pointsize 0.8 title "level", \
     89.13 with lines dashtype 2 linecolor rgb "#a33" title "100 mVpp less 1 dB", \
     112.2 with lines dashtype 2 linecolor rgb "#a33" title "and more 1 dB"
