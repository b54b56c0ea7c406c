moltia first-stage loop crossover

.include benches/fixture.spice
.include build/subckt/moltia_bias.spice
.include build/subckt/moltia_follower.spice
.include build/subckt/moltia_drive.spice

* Loop gain by Tian's double injection, opened between IN and FB, with
* Middlebrook's combination T = (Tv Ti - 1) / (Tv + Ti + 2). The first stage
* is biased by moltia_bias and loaded by the follower and the drive stage.

* blocks at the highest gain, Cp 200 fF
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xres 0 SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 200f
Xbias VDD 0 IREF IBN_F IBP_F IPR_F IBN_S IBP_S IPR_S IBN_D IPR_D moltia_bias
Xfront VDD 0 IN FB D IBN_F IBP_F IPR_F moltia_front
Xfollower VDD 0 D D S2 VCTRL IBN_S IBP_S IPR_S moltia_follower
Xdrive VDD 0 S2 OUT IBN_D IPR_D moltia_drive
CL OUT 0 2p

* channel wire loads between blocks
XWIN IN 0 cparasitic C=4f
XWD D 0 cparasitic C=8f
XWS2 S2 0 cparasitic C=8f
XWOUT OUT 0 cparasitic C=10f
XWNF IBN_F 0 cparasitic C=15f
XWPF IBP_F 0 cparasitic C=15f
XWRF IPR_F 0 cparasitic C=15f
XWNS IBN_S 0 cparasitic C=15f
XWPS IBP_S 0 cparasitic C=15f
XWRS IPR_S 0 cparasitic C=15f
XWND IBN_D 0 cparasitic C=15f
XWRD IPR_D 0 cparasitic C=15f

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
ac dec 50 10k 1G
let tv = -v(fb)/v(in)

* current injection
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 50 10k 1G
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
