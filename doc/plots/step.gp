# step.png, made here from step/tt/step_{high,low}.data and step_dc.log through tables.tcl
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "step.png"
set multiplot layout 2,1 title sprintf("moolat step from code 127 to 128, tt, TIA load\nsign-off run of %s", run)
set grid
set key bottom right
set xrange [-0.1:2]
set ylabel "sunk current (uA)"
set format x ""
plot tables."/step_high.dat" skip 1 using 1:2 with lines lw 1.5 title "high range", \
     tables."/step_low.dat" skip 1 using 1:2 with lines lw 1.5 title "low range"
set format x "%g"
set xlabel "time from LE rising (us)"
set ylabel "error (LSB)"
set yrange [-2:1]
plot tables."/step_high.dat" skip 1 using 1:3 with lines lw 1.5 title "high range", \
     tables."/step_low.dat" skip 1 using 1:3 with lines lw 1.5 title "low range", \
     0.5 with lines dt 2 lc rgb "red" title "0.5 LSB", -0.5 with lines dt 2 lc rgb "red" notitle
unset multiplot
