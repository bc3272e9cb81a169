# inl_dnl.png, made here from inl/tt/inl_{latin,seq}_{high,low}.data through tables.tcl
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "inl_dnl.png"
set multiplot layout 2,1 title sprintf("moolat INL and DNL, Latin square against sequential placement, tt, gradient applied\nsign-off run of %s", run)
set xrange [0:255]
set xtics 32
set grid
set key top left horizontal samplen 2 opaque
set ylabel "INL (LSB)"
set yrange [-0.8:1.2]
set format x ""
plot tables."/inl_dnl.dat" skip 1 using 1:2 with lines lw 1.5 lc 1 title "Latin, high", \
     "" skip 1 using 1:4 with lines lw 1.5 lc 2 dt 2 title "Latin, low", \
     "" skip 1 using 1:6 with lines lw 1 lc 3 title "sequential, high", \
     "" skip 1 using 1:8 with lines lw 1 lc 4 dt 2 title "sequential, low"
set format x "%g"
set xlabel "code"
set ylabel "DNL (LSB)"
set yrange [-0.2:0.8]
plot tables."/inl_dnl.dat" skip 1 using 1:3 with lines lw 1.5 lc 1 title "Latin, high", \
     "" skip 1 using 1:5 with lines lw 1.5 lc 2 dt 2 title "Latin, low", \
     "" skip 1 using 1:7 with lines lw 1 lc 3 title "sequential, high", \
     "" skip 1 using 1:9 with lines lw 1 lc 4 dt 2 title "sequential, low"
unset multiplot
