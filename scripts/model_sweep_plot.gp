set terminal pngcairo size 640,620 font ",10"
set termoption noenhanced
set output output
set multiplot layout 2,1 title sprintf("Verilog-A model at each corner's card from %s", run)
set logscale x
set grid
set key bottom right
set xlabel "input amplitude (mVpp differential, 200 MHz)"
set ylabel "output (mVpp differential)"
set title "Model: regulated output after the step from 20 mVpp"
plot for [corner in "tt ss_hot ss_cold ff_cold"] folder."/".corner.".plot" using 1:2 with linespoints title corner
set key top left
set ylabel "settling to 1 dB (us)"
set title "Model: settling after the step from 20 mVpp"
plot for [corner in "tt ss_hot ss_cold ff_cold"] folder."/".corner.".plot" using 1:3 with linespoints title corner
unset multiplot
