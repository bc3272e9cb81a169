# array.png, made here from build/layout/dac_array.gds as array.py renders it
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "array.png"
load tables."/array.dims"
set title sprintf("moolat dac_array as drawn: 16x16 units in a dummy ring\n%s", caption)
set size ratio -1
set xlabel "x (um)"
set ylabel "y (um)"
set xrange [left:left + across]
set yrange [bottom:bottom + up]
set tics out
set xtics 50
plot tables."/array.png" binary filetype=png origin=(left, bottom) dx=step dy=step with rgbimage notitle
