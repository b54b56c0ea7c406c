moltia first-stage loop crossover

.include spice/moltia.spice
.include benches/fixture.spice
.include build/subckt/moltia_bias.spice
.include build/subckt/moltia_follower.spice
.include build/subckt/moltia_drive.spice

* Loop gain by Tian's double injection, with Middlebrook's combination
* T = (Tv Ti - 1) / (Tv + Ti + 2). The first stage is biased by moltia_bias
* and loaded by the follower and the drive stage, as in the channel.

* channel at the highest gain, Cp 200 fF, opened between IN and FB
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xres 0 SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 200f
Xchan VDD 0 IREF IN FB D D OUT VCTRL moltia_loops
CL OUT 0 2p

* loop junction
VP IN FB DC 0 AC 1
IP 0 IN DC 0 AC 0

.control
set num_threads=1

* check the operating point
op
let vin = v(in)
let vd = v(d)
let vout = v(out)
if (vin < 1.5) | (vin > v(vdd) - 0.3) | (vd < 0.8) | (vout < 0.8) | (vout > v(vdd) - 0.2)
  echo "error: operating point off, IN $&vin V, D $&vd V, OUT $&vout V"
  quit 1
end
echo "in_dc = $&vin"
echo "d_dc = $&vd"

* voltage injection
set before = $curplot
ac dec 50 10k 1G
strcmp fresh $curplot $before
if $fresh = 0
  echo "error: the voltage-injection ac did not run"
  quit 1
end
set voltage = $curplot

* The combination below names this plot ac1, so it must be the first ac.
strcmp first $voltage ac1
if $first <> 0
  echo "error: the voltage-injection plot is $voltage, not ac1"
  quit 1
end
let tv = -v(fb)/v(in)

* current injection
alter @vp[acmag] = 0
alter @ip[acmag] = 1
set before = $curplot
ac dec 50 10k 1G
strcmp fresh $curplot $before
if $fresh = 0
  echo "error: the current-injection ac did not run"
  quit 1
end
let ti = i(vp)/(1 - i(vp))

* combine
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(t)
let phase = 180 + 180/pi*cph(t)

* crossover and margin
let fu = -1
meas ac fu when mag=0 fall=last
if fu < 0
  echo "error: the first-stage loop has no unity crossing"
  quit 1
end
let margin = -1000
meas ac margin find phase at=$&fu
if margin < -999
  echo "error: no phase at the crossover"
  quit 1
end
let fumhz = fu/1e6
echo "fu_mhz = $&fumhz"
echo "margin_deg = $&margin"
.endc
.end
