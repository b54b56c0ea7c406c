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
tran 20n 110u 10u
let total = -1
let psupply = i(v.xsupply.vdd)*v(vdd)
let supply = 1
meas tran supply avg psupply from=10u to=110u
let total = -supply*1e3
echo "total_mw = $&total"
.endc
.end
