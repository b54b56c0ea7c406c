moltia follower gain from D to S2

.include spice/moltia.spice
.include benches/fixture.spice
.include build/subckt/moltia_bias.spice
.include build/subckt/moltia_front.spice
.include build/subckt/moltia_drive.spice

* resonator 1 into the sense node, Cp 100 fF
VDRIVE DRIVE 0 DC 0 AC 1
Xres DRIVE SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f

* channel with M7 off, 2 pF drive electrode
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xchan VDD 0 IREF IN IN D D OUT VCTRL moltia_loops
CL OUT 0 2p

.control
set num_threads=1

* check the operating point
op
let vd = v(d)
let vs2 = v(xchan.s2)
let vg2 = v(xchan.xfollower.g2)
let offset = 1e3*(vs2 - vd)
if (vd < 0.8) | (vd > v(vdd) - 1) | (vg2 < 0.15) | (abs(offset) > 30)
  echo "error: operating point off, D $&vd V, S2 $&vs2 V, G2 $&vg2 V"
  quit 1
end
echo "d_dc = $&vd"
echo "g2_dc = $&vg2"
echo "s2_offset_mv = $&offset"

* sweep from D to S2
ac dec 50 10k 1G
let gain = mag(v(xchan.s2)/v(d))
let zt = db(v(out)/i(vsense))
let gain1 = -1
let zt1 = -1
meas ac gain1 find gain at=1e6
meas ac zt1 find zt at=1e6
if (gain1 < 0) | (zt1 < 0)
  echo "error: no gain at 1 MHz"
  quit 1
end

* channel -3 dB point from 1 MHz upward
let ztedge = zt1 - 3
let zthigh = -1
meas ac zthigh when zt=ztedge fall=last from=1e6
if zthigh < 0
  echo "error: the channel has no -3 dB point above 1 MHz"
  quit 1
end

* upper -3 dB point of the follower alone
let edge = gain1/sqrt(2)
let fhigh = -1
meas ac fhigh when gain=edge fall=last from=1e6
if fhigh < 0
  echo "error: the follower has no -3 dB point below 1 GHz"
  quit 1
end
let gaindb = db(gain1)
let bw = fhigh/1e6
echo "gain = $&gain1"
echo "gain_db = $&gaindb"
echo "bw_mhz = $&bw"
let ztbw = zthigh/1e6
echo "zt_db = $&zt1"
echo "zt_bw_mhz = $&ztbw"
.endc
.end
