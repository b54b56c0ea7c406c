moltia transimpedance against frequency at three Cp values

.include spice/moltia.spice
.include benches/fixture.spice

* resonator 1 into three channels, Cp 20, 100 and 200 fF
VDRIVE DRIVE 0 DC 0 AC 1
Xres20 DRIVE SENSE20 resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE20 SENSE20 IN20 0
CP20 IN20 0 20f
Xres100 DRIVE SENSE100 resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE100 SENSE100 IN100 0
CP100 IN100 0 100f
Xres200 DRIVE SENSE200 resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE200 SENSE200 IN200 0
CP200 IN200 0 200f

* channels at the highest gain, 2 pF drive electrode each
Xsupply20 VDD20 IREF20 VCTRL20 supply vctrl={vctrl_lo}
Xchan20 VDD20 0 IREF20 IN20 OUT20 VCTRL20 moltia
CL20 OUT20 0 2p
Xsupply100 VDD100 IREF100 VCTRL100 supply vctrl={vctrl_lo}
Xchan100 VDD100 0 IREF100 IN100 OUT100 VCTRL100 moltia
CL100 OUT100 0 2p
Xsupply200 VDD200 IREF200 VCTRL200 supply vctrl={vctrl_lo}
Xchan200 VDD200 0 IREF200 IN200 OUT200 VCTRL200 moltia
CL200 OUT200 0 2p

.control
set num_threads=1

* check the operating point
op
let out20 = v(out20)
let out100 = v(out100)
let out200 = v(out200)
let vdd = v(vdd100)
if (out20 < 0.8) | (out100 < 0.8) | (out200 < 0.8) | (out20 > vdd - 0.2) | (out100 > vdd - 0.2) | (out200 > vdd - 0.2)
  echo "error: operating point off, OUT $&out20 V, $&out100 V and $&out200 V"
  quit 1
end

* sweep the transimpedance and its phase
ac dec 50 1k 200Meg
let zt20 = db(v(out20)/i(vsense20))
let zt100 = db(v(out100)/i(vsense100))
let zt200 = db(v(out200)/i(vsense200))
let ph20 = 180/pi*cph(v(out20)/i(vsense20))
let ph100 = 180/pi*cph(v(out100)/i(vsense100))
let ph200 = 180/pi*cph(v(out200)/i(vsense200))

* value at 1 MHz and -3 dB point of each curve
foreach cp 20 100 200
  let zt1m = -1
  let fhigh = -1
  meas ac zt1m find zt{$cp} at=1e6
  if zt1m < 0
    echo "error: no transimpedance at 1 MHz with Cp $cp fF"
    quit 1
  end
  let edge = zt1m - 3
  meas ac fhigh when zt{$cp}=edge fall=last from=1e6
  if fhigh < 0
    echo "error: no -3 dB point with Cp $cp fF"
    quit 1
  end
  let bw = fhigh/1e6
  echo "zt_{$cp}f_db = $&zt1m"
  echo "bw_{$cp}f_mhz = $&bw"
end

* write the three curves
set wr_singlescale
wrdata zt_frequency.dat zt20 zt100 zt200 ph20 ph100 ph200
.endc
.end
