set terminal pngcairo size 640,460 font ",10"
set termoption noenhanced
set output output
set xlabel "vctl (V)"
set ylabel "chain gain at 100 MHz (dB)"
set grid
set key top right
set title sprintf("Chain gain against vctl at %s: Verilog-A model and transistors\ntransistors: %s\nrun %s", corner, netlists, run)
plot data using 1:2 every ::1 with points pointtype 7 pointsize 0.8 title "transistors", \
     data using 1:3 every ::1 with lines linewidth 2 title "model", \
     data using 1:($4 > 0 ? $2 : 1/0) every ::1 with points pointtype 6 pointsize 1.6 title "compared"
