# sfdr.png, made here from sfdr/tt_sample_1/sfdr_{high,low}.spectrum (written by spectrum::write)
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "sfdr.png"
set title sprintf("moolat output spectrum, 1000.98 Hz full-scale sine at 100 kS/s, model, tt, mismatch sample 1\nsign-off run of %s", run)
set key top right opaque box
set xlabel "frequency (kHz)"
set ylabel "level (dBc)"
set xrange [0:50]
set yrange [-120:5]
set grid
# skip 2: the header and dc; each bin a line up from the floor of the plot
plot spec."/sfdr/tt_sample_1/sfdr_high.spectrum" skip 2 using ($1 / 1e3):(-120):(0):($2 + 120) with vectors nohead lc rgb "#4060a0" title "high range", \
     spec."/sfdr/tt_sample_1/sfdr_low.spectrum" skip 2 using ($1 / 1e3):($2) with points pt 7 ps 0.3 lc rgb "#c04020" title "low range"
