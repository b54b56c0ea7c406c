moltia transimpedance and bandwidth

.include spice/moltia.spice
.include benches/fixture.spice

* resonator 1 into the sense node, Cp 100 fF
VDRIVE DRIVE 0 DC 0 AC 1
Xres DRIVE SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f

* channel at its highest gain, 2 pF drive electrode
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xchan VDD 0 IREF IN OUT VCTRL moltia
CL OUT 0 2p

.control
set num_threads=1

* check the operating point
op
let vin = v(in)
let vout = v(out)
if (vin < 1.5) | (vout < 0.8) | (vout > v(vdd) - 0.2)
  echo "error: operating point off, IN $&vin V, OUT $&vout V"
  quit 1
end
echo "in_dc = $&vin"
echo "out_dc = $&vout"

* sweep the transimpedance
ac dec 200 1k 200Meg
let zt = db(v(out)/i(vsense))
let zt1 = -1
meas ac zt1 find zt at=1e6
if zt1 < 0
  echo "error: no transimpedance at 1 MHz"
  quit 1
end
let edge = zt1 - 3
let fhigh = -1
let flow = -1
meas ac fhigh when zt=edge fall=last from=1e6
meas ac flow when zt=edge rise=last to=1e6
if (fhigh < 0) | (flow < 0)
  echo "error: a -3 dB point was not found"
  quit 1
end
let bw = fhigh/1e6
let lf = flow/1e3
echo "zt_db = $&zt1"
echo "bw_mhz = $&bw"
echo "lf_khz = $&lf"
.endc
.end
