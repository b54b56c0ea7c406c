moltia input-referred current noise across the gain pin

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

* read the pin ends
setplot const
let pinlo = 0
let pinhi = 0
op
let const.pinlo = v(endlo)
let const.pinhi = v(endhi)
setplot const
let steps = floor((pinhi - pinlo) / 0.1 + 0.5)
if (steps < 1) | (pinlo < 1) | (pinhi > 4)
  echo "error: gain pin ends $&pinlo V and $&pinhi V cannot be stepped"
  quit 1
end

let worst = 0
let worstpin = 0
let ztdb = 0
let infa = 0
let inlowfa = 0
let step = 0
set tail = "_fa"
while step <= steps

* set the gain pin, the last step on the upper end exactly
  let pin = pinlo + 0.1 * step
  if step = steps
    let pin = pinhi
  end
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

* output noise at 2 MHz
  noise v(out) vdrive lin 1 2e6 2e6
  let const.on = onoise_spectrum

  setplot const
  if (zt <= 0) | (on <= 0)
    echo "error: noise or transimpedance missing at VCTRL $&pin V"
    quit 1
  end

* print the step, named by the pin voltage in tenths of a volt
  let fa = on / zt * 1e15
  let tenths = floor(pin * 10 + 0.5)
  echo "in_pin_$&tenths$tail = $&fa"
  if fa > worst
    let worst = fa
    let worstpin = pin
  end
  if step = 0
    let infa = fa
    let ztdb = db(zt)
  end
  if step = steps
    let inlowfa = fa
  end
  let step = step + 1
end

echo "zt_2mhz_db = $&ztdb"
echo "in_fa = $&infa"
echo "in_low_fa = $&inlowfa"
echo "in_pin_worst_fa = $&worst"
echo "in_pin_worst_vctrl = $&worstpin"
.endc
.end
