moltia_drive gain in the channel

.include spice/moltia.spice
.include benches/fixture.spice
.include build/subckt/moltia_bias.spice
.include build/subckt/moltia_front.spice
.include build/subckt/moltia_follower.spice

* resonator 1 into the sense node, Cp 100 fF
VDRIVE DRIVE 0 DC 0 AC 1
Xres DRIVE SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f

* channel at its highest gain, 2 pF drive electrode
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xchan VDD 0 IREF IN IN D D OUT VCTRL moltia_loops
CL OUT 0 2p

.control
set num_threads=1

* check the operating point
op
let out_dc = v(out)
let s2_dc = v(xchan.s2)
let offset_mv = 1e3 * abs(v(xchan.xdrive.g8) - v(xchan.xdrive.ref))
if (out_dc < 0.8) | (out_dc > v(vdd) - 0.5) | (s2_dc < 0.5) | (offset_mv > 1)
  echo "error: operating point off, OUT $&out_dc V, S2 $&s2_dc V, G8 $&offset_mv mV from REF"
  quit 1
end
echo "out_dc = $&out_dc"
echo "gate_offset_mv = $&offset_mv"

* sweep from S2 to OUT
ac dec 50 100k 10Meg
let gain = db(v(out)/v(xchan.s2))
let gain_1m = -1000
meas ac gain_1m find gain at=1e6
if gain_1m < -999
  echo "error: no drive gain at 1 MHz"
  quit 1
end
echo "gain_db = $&gain_1m"
.endc
.end
