# moltia transimpedance against the gain pin

# read the run folder of make datasheet
folder = "build/datasheet/zt_vctrl/spec/zt_vctrl/"
corners = "ss_cold ss_hot tt ff_cold ff_hot"

# refuse a missing, short or garbled data file
do for [corner in corners] {
  data = folder.corner."/zt_vctrl.dat"
  undefine STATS_*
  stats data using 1:2 nooutput
  if (!exists("STATS_records") || STATS_records < 50 || STATS_invalid > 0) {
    print sprintf("error: %s is missing, short or garbled", data)
    exit status 1
  }
  print sprintf("zt_vctrl: %d rows from %s", STATS_records, data)
}

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/zt_vctrl.png"
set title "Transimpedance at 1 MHz, Cp 100 fF, extracted blocks"
set xrange [1.5:3.3]
set xtics 0.3
set xlabel "VCTRL (V)"
set ylabel "|Zt| (dBOhm)"
set grid
set key top right

colors = "#9467bd #d62728 #2ca02c #1f77b4 #ff7f0e"
plot for [i = 1:words(corners)] folder.word(corners, i)."/zt_vctrl.dat" using 1:2 \
     with lines lw 2 lc rgb word(colors, i) title word(corners, i) noenhanced
