moltia supply power

.include spice/moltia.spice
.include benches/fixture.spice

* resonator 1 into the sense node, Cp 100 fF
VDRIVE DRIVE 0 DC 0 SIN(0 20m 1.147e6)
Xres DRIVE SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f

* channel with its reference current
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
Xchan VDD 0 IREF IN OUT VCTRL moltia
CL OUT 0 2p

.control
set num_threads=1

* check the operating point
op
let vout = v(out)
if (vout < 0.8) | (vout > v(vdd) - 0.2)
  echo "error: operating point off, OUT $&vout V"
  quit 1
end

* average supply current over 100 us
set before = $curplot
tran 20n 110u 10u
strcmp fresh $curplot $before
if $fresh = 0
  echo "error: the transient did not run"
  quit 1
end
let tend = time[length(time) - 1]
if tend < 109.99u
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* A supply that delivers power gives a negative average, so a positive
* preset that survives a failed meas stops the run.
let psupply = i(v.xsupply.vdd)*v(vdd)
let supply = 1
meas tran supply avg psupply from=10u to=110u
if supply >= 0
  echo "error: no supply power measured"
  quit 1
end
let total = -supply*1e3
echo "total_mw = $&total"
.endc
.end
