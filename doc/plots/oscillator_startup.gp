# moltia oscillator start-up

# read the run folder of make datasheet
data = "build/datasheet/oscillator/spec/oscillator/tt/oscillator_out.dat"

# refuse a missing, short or garbled data file
undefine STATS_*
stats data using 1:2 nooutput
if (!exists("STATS_records") || STATS_records < 100 || STATS_invalid > 0) {
  print sprintf("error: %s is missing, short or garbled", data)
  exit status 1
}
print sprintf("oscillator_startup: %d rows from %s", STATS_records, data)

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/oscillator_startup.png"
set title "Oscillator start-up with resonator 1, tt, model"
set xlabel "time (ms)"
set ylabel "v(out) (V)"
set grid
set key off

# Columns: time (s) and v(out) (V), from wrdata.
plot data using ($1*1e3):2 with lines lw 1 lc rgb "#1f77b4"
