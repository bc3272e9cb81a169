# mismatch.png, made here from inl_mc/ss_sample_{1..50}/inl_mc.data through tables.tcl
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "mismatch.png"
set multiplot layout 2,1 title sprintf("moolat INL and DNL of 50 mismatch samples, low range, ss, 1.6 V, 0 C\nsign-off run of %s", run)
set xrange [0:255]
set xtics 32
set grid
set key top right opaque
set ylabel "INL (LSB)"
set yrange [-1.2:1.2]
set format x ""
plot for [i=2:51] tables."/mismatch_inl.dat" skip 1 using 1:i with lines lc rgb "#4060a0" lw 0.5 notitle, \
     1 with lines dt 2 lc rgb "red" title "limit", -1 with lines dt 2 lc rgb "red" notitle
set format x "%g"
set xlabel "code"
set ylabel "DNL (LSB)"
set yrange [-0.6:0.6]
plot for [i=2:51] tables."/mismatch_dnl.dat" skip 1 using 1:i with lines lc rgb "#4060a0" lw 0.5 notitle, \
     0.5 with lines dt 2 lc rgb "red" title "limit", -0.5 with lines dt 2 lc rgb "red" notitle
unset multiplot
