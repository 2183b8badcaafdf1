# tau against N for the synthetic unit; data, nstar and drawn come from the Makefile
set terminal pngcairo size 800,520 font ",11"
set output output
set logscale x 2
set xlabel "N (unit amplifiers)"
set ylabel "tau (ns)"
set title "Settling time constant of the synthetic unit against N"
set grid
set key top right
set yrange [0:12]
set arrow from nstar, graph 0 to nstar, graph 1 nohead dashtype 2 linecolor rgb "black"
set label sprintf("N* = %.1f", nstar) at nstar, graph 0.92 offset 1,0
set arrow from drawn, graph 0 to drawn, graph 1 nohead dashtype 3 linecolor rgb "red"
set label sprintf("drawn N = %.1f (1.6 mA)", drawn) at drawn, graph 0.82 right offset -1,0 textcolor rgb "red"
plot data using 1:2 with lines linewidth 2 title "tt", \
     data using 1:3 with lines linewidth 2 title "ss\\_hot", \
     data using 1:4 with points pointtype 7 pointsize 0.5 title "worst corner"
