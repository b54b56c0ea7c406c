moltia readout of resonator 1, Q 2100

.include spice/moltia.spice
.include benches/fixture.spice

* resonator 1 driven at f0, starting in its steady state
* The drive starts at its cosine peak, where the plate node of the steady state sits at 0 V
* and the motional current is at its peak, so .ic on that node sets both stored energies.
.param f0=1.147e6 drive=20m
VDRIVE DRIVE 0 DC 0 SIN(0 {drive} {f0} 0 0 90)
Xres DRIVE SENSE resonator f0={f0} q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f
.ic v(xres.plate)=0

* channel at its highest gain, 2 pF drive electrode
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xchan VDD 0 IREF IN OUT VCTRL moltia
CL OUT 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4

* check the operating point
op
let vout = v(out)
if (vout < 0.8) | (vout > v(vdd) - 0.2)
  echo "error: operating point off, OUT $&vout V"
  quit 1
end

* 40 cycles, the last 20 fitted
set before = $curplot
tran 4n 35u 0 4n
strcmp fresh $curplot $before
if $fresh = 0
  echo "error: the transient did not run"
  quit 1
end
let tend = time[length(time) - 1]
if tend < 34.99u
  echo "error: the transient stopped at $&tend s"
  quit 1
end
let out = v(out)
let iin = i(vsense)
let x = v(xchan.xloops.xfront.x)
linearize out iin x
wrdata readout.dat out iin x
.endc
.end
