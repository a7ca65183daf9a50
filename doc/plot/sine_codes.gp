# -----------------------------------------------------------------------------
# sine_codes.gp : transistor code error against the held input
# -----------------------------------------------------------------------------
# gnuplot -e "typical='...'; slow='...'; output='...'" sine_codes.gp

set terminal pngcairo size 640,400 font ",10" noenhanced
set output output
set xlabel "Differential input held on Cs (mV)"
set ylabel "Code less held input (LSB)"
set key top left box opaque
set grid
set xrange [-700:700]
set yrange [-6:6]
plot typical every ::1 using 2:4 with points pt 7 ps 0.6 lc rgb "#1f4e9c" title "tt", \
     slow    every ::1 using 2:4 with points pt 5 ps 0.6 lc rgb "#c0392b" title "ss_hot"
