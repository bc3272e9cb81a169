# wake.png, made here from wake/tt/wake_{high,low}_255.data through tables.tcl
set terminal pngcairo size 720,480 font "sans,9" noenhanced
set output "wake.png"
set multiplot layout 2,2 title sprintf("moolat power-down at code 255, tt, TIA load: entry and release after 1 ms down\nsign-off run of %s", run)
set grid
set key bottom right

set ylabel "sunk current (uA)"
set format x ""
set xrange [-0.5:3]
plot tables."/wake_entry_high.dat" skip 1 using 1:2 with lines lw 1.5 title "high range", \
     tables."/wake_entry_low.dat" skip 1 using 1:2 with lines lw 1.5 title "low range"
set xrange [-2:25]
set ylabel "error (LSB)"
set yrange [-3:3]
plot tables."/wake_release_high.dat" skip 1 using 1:3 with lines lw 1.5 title "high range", \
     tables."/wake_release_low.dat" skip 1 using 1:3 with lines lw 1.5 title "low range", \
     0.5 with lines dt 2 lc rgb "red" title "0.5 LSB", -0.5 with lines dt 2 lc rgb "red" notitle
unset yrange

set format x "%g"
set ylabel "VBN from its level before entry (mV)"
set xrange [-0.5:3]
set xlabel "time from PD rising (us)"
plot tables."/wake_entry_high.dat" skip 1 using 1:4 with lines lw 1.5 title "high range", \
     tables."/wake_entry_low.dat" skip 1 using 1:4 with lines lw 1.5 title "low range"
set xrange [-2:25]
set xlabel "time from PD falling (us)"
plot tables."/wake_release_high.dat" skip 1 using 1:4 with lines lw 1.5 title "high range", \
     tables."/wake_release_low.dat" skip 1 using 1:4 with lines lw 1.5 title "low range"
unset multiplot
