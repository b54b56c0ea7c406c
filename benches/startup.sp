moltia start-up from a supply ramp

.include spice/moltia.spice
.include benches/fixture.spice

* supply ramp of 10 us, reference current and gain pin
VDD VDD 0 DC {vdd} PWL(0 0 10u {vdd})
IREF VDD IREF DC 10u
RREF VDD IREF 10Meg
VGAIN GAIN 0 {vctrl_lo}
RGAIN GAIN VCTRL 1k

* resonator 1 at rest, Cp 100 fF
Xres 0 SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f
Xchan VDD 0 IREF IN OUT VCTRL moltia
CL OUT 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Raise chgtol, because the extracted first stage has a transistor per finger
* and the default charge tolerance made the ramp 20 times slower at tt.
option method=gear reltol=1e-4 chgtol=3e-14

* operating point at full supply
op
let in = v(in)
let x = v(xchan.xloops.xfront.x)
let d = v(xchan.d)
let g2 = v(xchan.xloops.xfollower.g2)
let s2 = v(xchan.xloops.s2)
let g8 = v(xchan.xloops.xdrive.g8)
let out = v(out)
wrdata startup_op.dat in x d g2 s2 g8 out

* ramp and 40 ms of settling
set before = $curplot
tran 2u 40m 0 20u
strcmp fresh $curplot $before
if $fresh = 0
  echo "error: the transient did not run"
  quit 1
end
let tend = time[length(time) - 1]
if tend < 39.99m
  echo "error: the transient stopped at $&tend s"
  quit 1
end
let in = v(in)
let x = v(xchan.xloops.xfront.x)
let d = v(xchan.d)
let g2 = v(xchan.xloops.xfollower.g2)
let s2 = v(xchan.xloops.s2)
let g8 = v(xchan.xloops.xdrive.g8)
let out = v(out)
wrdata startup_ramp.dat in x d g2 s2 g8 out
.endc
.end
