# moltia transimpedance against frequency

# read the run folder of make datasheet
data = "build/datasheet/zt_frequency/spec/zt_frequency/tt/zt_frequency.dat"

# refuse a missing, short or garbled data file
undefine STATS_*
stats data using 1:7 nooutput
if (!exists("STATS_records") || STATS_records < 200 || STATS_invalid > 0) {
  print sprintf("error: %s is missing, short or garbled", data)
  exit status 1
}
print sprintf("zt_frequency: %d rows from %s", STATS_records, data)

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/zt_frequency.png"
set title "Transimpedance, tt, VCTRL 1.5 V, extracted blocks"
set logscale x
set format x "10^{%L}"
set xrange [1e3:2e8]
set xlabel "frequency (Hz)"
set ylabel "|Zt| (dBOhm)"
set y2label "phase (deg)"
set yrange [70:140]
set y2range [-315:180]
set y2tics 45
set ytics nomirror
set grid xtics ytics
set key bottom left

# Columns: frequency, then |Zt| and phase at Cp 20, 100 and 200 fF.
plot data using 1:2 with lines lw 2 lc rgb "#1f77b4" title "|Zt|, Cp 20 fF", \
     data using 1:3 with lines lw 2 lc rgb "#2ca02c" title "|Zt|, Cp 100 fF", \
     data using 1:4 with lines lw 2 lc rgb "#d62728" title "|Zt|, Cp 200 fF", \
     data using 1:5 axes x1y2 with lines dt 2 lc rgb "#1f77b4" title "phase, Cp 20 fF", \
     data using 1:6 axes x1y2 with lines dt 2 lc rgb "#2ca02c" title "phase, Cp 100 fF", \
     data using 1:7 axes x1y2 with lines dt 2 lc rgb "#d62728" title "phase, Cp 200 fF"
