moltia_drive gain into the drive electrode

* drive S2 from a follower-like source
Vsrc SRC 0 dc 1.45 ac 1
Rsrc SRC S2 450

* supply the stage and stand in for the bias block
Vdd VDD 0 {vdd}
Ibn VDD IBN 10u
Rbn VDD IBN 10Meg
* Park the 1 nA source behind 100 GOhm, because 10 MOhm from VDD would add about 200 nA.
Ipr VDD IPR 1n
Rpr VDD IPR 100G

* load OUT with the drive electrode
Xdrive VDD 0 S2 OUT IBN IPR moltia_drive
Cel OUT 0 2p

.control
set num_threads=1

* check the operating point
op
let out_dc = v(OUT)
let vdd_dc = v(VDD)
let gate_error = abs(v(xdrive.g8) - v(xdrive.ref))
let idd_ua = -1e6 * i(Vdd)
print v(OUT) v(xdrive.g8) v(xdrive.ref) v(IBN) v(IPR) i(Vdd)
let op_ok = (out_dc ge 0.5) and (out_dc le vdd_dc - 0.3) and (gate_error lt 1e-3)

if op_ok

* sweep the response
  ac dec 40 100 1g
  let gain = abs(v(OUT) / v(SRC))

* measure gain and corners
  let gain_1m = -1
  let gain_peak = -1
  let f_high = -1
  let f_low = -1
  meas ac gain_1m find gain at=1e6
  meas ac gain_peak max gain
  let gain_3db = gain_peak / sqrt(2)
  meas ac f_high when gain=gain_3db fall=last
  meas ac f_low when gain=gain_3db rise=1

* print figures
  if (gain_1m gt 0) and (f_high gt 0) and (f_low gt 0)
    let gain_db = 20 * log10(gain_1m)
    let pole_mhz = f_high / 1e6
    let lf_khz = f_low / 1e3
    echo "gain_db = $&gain_db"
    echo "pole_mhz = $&pole_mhz"
    echo "lf_khz = $&lf_khz"
    echo "out_dc = $&op1.out_dc"
    echo "idd_ua = $&op1.idd_ua"
  else
    echo "error: gain or corner measurement failed"
    quit 1
  end

else
  echo "error: operating point off, OUT = $&out_dc V, G8 offset = $&gate_error V"
  quit 1
end
.endc
.end
