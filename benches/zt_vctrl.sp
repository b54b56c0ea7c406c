moltia transimpedance at 1 MHz against the gain pin

.include spice/moltia.spice
.include benches/fixture.spice

* resonator 1 into the sense node, Cp 100 fF
VDRIVE DRIVE 0 DC 0 AC 1
Xres DRIVE SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f

* channel with the gain pin swept from its own source, 2 pF drive electrode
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

* sweep VCTRL from 1.5 to 3.3 V in 25 mV steps
setplot const
let points = 73
let vctrl = vector(points)*0.025 + 1.5
let zt = vector(points)*0 - 1
let k = 0
while k < points
  let gate = vctrl[k]
  alter v.xsupply.vgain dc = $&gate
  ac lin 1 1e6 1e6
  let const.zt[k] = db(v(out)/i(vsense))
  setplot const
  let k = k + 1
end

* check every point
if minimum(zt) < 0
  echo "error: a point of the VCTRL sweep has no transimpedance"
  quit 1
end

* top and bottom of the curve, and the span between the pin ends as the gain_span row takes it
let top = maximum(zt)
let bottom = minimum(zt)
let first = zt[0]
let last = zt[points - 1]
let span = first - last
let rise = top - first
if span < 1
  echo "error: the gain pin moves Zt by less than 1 dB"
  quit 1
end

* gate voltage where the curve has fallen by 0.5 dB and by span - 0.5 dB
let onset = -1
let full = -1
let k = 1
while k < points
  let previous = zt[k - 1]
  let present = zt[k]
  let level = top - 0.5
  if (onset < 0) & (present <= level) & (previous > level)
    let onset = vctrl[k - 1] + (vctrl[k] - vctrl[k - 1])*(previous - level)/(previous - present)
  end
  let level = bottom + 0.5
  if (full < 0) & (present <= level) & (previous > level)
    let full = vctrl[k - 1] + (vctrl[k] - vctrl[k - 1])*(previous - level)/(previous - present)
  end
  let k = k + 1
end
if (onset < 0) | (full < 0)
  echo "error: the curve does not cross top - 0.5 dB or bottom + 0.5 dB"
  quit 1
end
echo "zt_lo_db = $&first"
echo "zt_hi_db = $&last"
echo "span_db = $&span"
echo "rise_db = $&rise"
echo "vctrl_onset_v = $&onset"
echo "vctrl_full_v = $&full"

* write the curve against VCTRL
* Copy the vectors under new names, because a name that const also holds is not created in the new plot.
setplot new
let gate = const.vctrl*1
let ztgate = const.zt*1
setscale gate
set wr_singlescale
wrdata zt_vctrl.dat ztgate
.endc
.end
