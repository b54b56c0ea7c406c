# moltia input-referred current noise

# read the run folder of make datasheet
data = "build/datasheet/noise_frequency/spec/noise_frequency/tt/noise_frequency.dat"

# refuse a missing, short or garbled data file
undefine STATS_*
stats data using 1:3 nooutput
if (!exists("STATS_records") || STATS_records < 50 || STATS_invalid > 0) {
  print sprintf("error: %s is missing, short or garbled", data)
  exit status 1
}
print sprintf("noise: %d rows from %s", STATS_records, data)

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/noise.png"
set title "Input-referred current noise, tt, Cp 100 fF, extracted blocks"
set logscale xy
set format x "10^{%L}"
set xrange [1e4:2e7]
set xlabel "frequency (Hz)"
set ylabel "noise (fA/rtHz)"
set grid xtics ytics mxtics mytics
set key top right

# mark the limit at 2 MHz
set object 1 circle at 2e6,350 size screen 0.006 fillstyle solid fillcolor rgb "black"
set label 1 "limit at 2 MHz, 350 fA/rtHz" at 2e6,420 center

# Columns: frequency, then the noise at VCTRL 1.5 V and at 3.3 V.
plot data using 1:2 with lines lw 2 lc rgb "#2ca02c" title "VCTRL 1.5 V, highest gain", \
     data using 1:3 with lines lw 2 lc rgb "#d62728" title "VCTRL 3.3 V, lowest gain"
