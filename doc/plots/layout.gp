# NAME.png, made here from build/layout/CELL.gds as layout.py renders it; gnuplot -e sets name,
# cell and what
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output name.".png"
load tables."/".name.".dims"
set title sprintf("moolat %s as drawn: %s\n%s", cell, what, caption)
set size ratio -1
set xlabel "x (um)"
set ylabel "y (um)"
set xrange [left:left + across]
set yrange [bottom:bottom + up]
set tics out
plot tables."/".name.".png" binary filetype=png origin=(left, bottom) dx=step dy=step with rgbimage notitle
