# transfer.png, made here from inl/tt/inl_latin_{high,low}.data
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "transfer.png"
set title sprintf("moolat transfer, tt, 1.8 V, 27 C\nsign-off run of %s", run)
set xlabel "code"
set ylabel "sunk current (uA)"
set xrange [0:255]
set xtics 32
set key top left
set grid
plot spec."/inl/tt/inl_latin_high.data" skip 1 using 1:(-1e6 * $2) with lines lw 2 title "high range (32 uA)", \
     spec."/inl/tt/inl_latin_low.data" skip 1 using 1:(-1e6 * $2) with lines lw 2 title "low range (8 uA)"
