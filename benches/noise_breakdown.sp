moltia output noise by device at both ends of the gain pin

.include spice/moltia.spice
.include benches/fixture.spice

* resonator replaced by its 210 aF feedthrough, Cp 100 fF
VDRIVE DRIVE 0 DC 0 AC 1
CFT DRIVE SENSE 210e-18
VSENSE SENSE IN 0
CP IN 0 100f
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xchan VDD 0 IREF IN OUT VCTRL moltia
CL OUT 0 2p

* ends of the gain pin, read back by the control block
VENDLO ENDLO 0 {vctrl_lo}
VENDHI ENDHI 0 {vctrl_hi}

.control
set num_threads=1

* Sum noise powers, because the contributions are added by the report.
set sqrnoise

* read the pin ends
setplot const
let pinlo = 0
let pinhi = 0
op
let const.pinlo = v(endlo)
let const.pinhi = v(endhi)

setplot const
let side = 0
set tail = "_fa"
set ext = ".txt"
foreach end lo hi
  setplot const
  let pin = pinlo + (pinhi - pinlo) * side
  let side = side + 1
  alter v.xsupply.vgain dc = $&pin

* Clear every plot first, so an analysis that fails leaves no old vector to read.
  destroy all
  setplot const
  let outdc = -1
  let vddpin = 0
  let zt = 0
  let on = 0

* check the operating point
  op
  let const.outdc = v(out)
  let const.vddpin = v(vdd)
  setplot const
  if (outdc < 0.8) | (outdc > vddpin - 0.2)
    echo "error: operating point off at VCTRL $&pin V, OUT $&outdc V"
    quit 1
  end

* transimpedance at 2 MHz
  ac lin 1 2e6 2e6
  let const.zt = abs(v(out) / i(vsense))

* output noise by device at 2 MHz, written with the transimpedance
  noise v(out) vdrive lin 1 2e6 2e6 1
  let const.on = onoise_spectrum
  print all > breakdown_$end$ext
  print const.zt const.pin >> breakdown_$end$ext

  setplot const
  if (zt <= 0) | (on <= 0)
    echo "error: noise or transimpedance missing at VCTRL $&pin V"
    quit 1
  end
  let fa = sqrt(on) / zt * 1e15
  echo "in_$end$tail = $&fa"
end
.endc
.end
