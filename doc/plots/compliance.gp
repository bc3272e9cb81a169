# compliance.png, made here from compliance/{tt,ss,ss_hot,ff}_vdd_1.6/compliance_{high,low}.data and .log through tables.tcl
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "compliance.png"
set title sprintf("moolat full-scale current against V(OUT), code 255, 1.6 V\nsign-off run of %s", run)
set xlabel "V(OUT) (V)"
set ylabel "change from V(OUT) = 0.6 V (LSB)"
set xrange [0.35:1.2]
set yrange [-0.5:0.5]
set grid
set key outside right samplen 2
corners = "tt ss ss_hot ff"
plot for [i=1:4] tables."/compliance_".word(corners, i)."_high.dat" skip 1 using 1:3 with lines lw 1.5 lc i title word(corners, i).", high", \
     for [i=1:4] tables."/compliance_".word(corners, i)."_low.dat" skip 1 using 1:3 with lines lw 1.5 lc i dt 2 title word(corners, i).", low"
