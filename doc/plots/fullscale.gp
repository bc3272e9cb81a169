# fullscale.png, made here from fullscale_{high,low}/{tt,ff}/fullscale_{high,low}.data through tables.tcl
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "fullscale.png"
set multiplot layout 2,1 title sprintf("moolat full-scale steps 0 to 255 and back, TIA load\nsign-off run of %s", run)
set grid
set key top right
set xrange [-0.1:5]
set ylabel "sunk current (uA)"
set format x ""
plot tables."/fullscale_tt_high.dat" skip 1 using 1:2 with lines lw 1.5 title "high range, tt", \
     tables."/fullscale_tt_low.dat" skip 1 using 1:2 with lines lw 1.5 title "low range, tt"
set format x "%g"
set xlabel "time from the first LE rising (us); the second update is at 2.5 us (high) and 6.5 us (low)"
set ylabel "error (LSB)"
set yrange [-2:2]
plot tables."/fullscale_tt_high.dat" skip 1 using 1:3 with lines lw 1.5 title "high, tt", \
     tables."/fullscale_ff_high.dat" skip 1 using 1:3 with lines lw 1.5 title "high, ff", \
     tables."/fullscale_tt_low.dat" skip 1 using 1:3 with lines lw 1.5 title "low, tt", \
     0.5 with lines dt 2 lc rgb "red" title "0.5 LSB", -0.5 with lines dt 2 lc rgb "red" notitle
unset multiplot
