# -----------------------------------------------------------------------------
# spectrum.gp : model spectra near Nyquist in both speeds
# -----------------------------------------------------------------------------
# gnuplot -e "fast='...'; narrow='...'; output='...'" spectrum.gp

set terminal pngcairo size 640,480 font ",10" noenhanced
set output output
set multiplot layout 2,1
set grid
set xrange [0:0.51]
set yrange [-130:0]
set ylabel "Power (dBFS)"
set xlabel "Frequency (fraction of the sample rate)"
plot fast every ::1 using ($1 / 4096.0):2 with lines lc rgb "#1f4e9c" title "8 MS/s"
plot narrow every ::1 using ($1 / 4096.0):2 with lines lc rgb "#c0392b" title "2 MS/s"
unset multiplot
