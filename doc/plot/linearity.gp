# -----------------------------------------------------------------------------
# linearity.gp : histogram DNL and INL of the model
# -----------------------------------------------------------------------------
# gnuplot -e "data='...'; output='...'" linearity.gp

set terminal pngcairo size 640,480 font ",10" noenhanced
set output output
set multiplot layout 2,1
set grid
set xrange [0:1023]
set xlabel "Code"
set ylabel "DNL (LSB)"
plot data every ::1 using 1:3 with steps lc rgb "#1f4e9c" notitle
set ylabel "INL (LSB)"
plot data every ::1 using 1:4 with lines lc rgb "#c0392b" notitle
unset multiplot
