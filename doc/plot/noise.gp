# -----------------------------------------------------------------------------
# noise.gp : largest input-referred noise contributors
# -----------------------------------------------------------------------------
# gnuplot -e "data='...'; output='...'" noise.gp

set terminal pngcairo size 640,420 font ",10" noenhanced
set output output
set style fill solid 0.8 border -1
set boxwidth 0.7
set xlabel "Input-referred noise (uV rms)"
set ytics nomirror
set grid xtics
set yrange [-0.7:*] reverse
set offsets 0, 0, 0, 0
plot data using (0.5 * $2):0:(0.5 * $2):(0.35):yticlabels(1) with boxxyerror lc rgb "#1f4e9c" notitle
