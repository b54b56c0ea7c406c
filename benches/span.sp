moltia gain span over the gain pin

.include spice/moltia.spice
.include benches/fixture.spice

* resonator 1 into two channels, one at each end of the gain pin
VDRIVE DRIVE 0 DC 0 AC 1
Xreslo DRIVE SENSELO resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSELO SENSELO INLO 0
CPLO INLO 0 100f
Xsupplylo VDDLO IREFLO VCTRLLO supply vctrl={vctrl_lo}
Xchanlo VDDLO 0 IREFLO INLO OUTLO VCTRLLO moltia
CLLO OUTLO 0 2p

Xreshi DRIVE SENSEHI resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSEHI SENSEHI INHI 0
CPHI INHI 0 100f
Xsupplyhi VDDHI IREFHI VCTRLHI supply vctrl={vctrl_hi}
Xchanhi VDDHI 0 IREFHI INHI OUTHI VCTRLHI moltia
CLHI OUTHI 0 2p

.control
set num_threads=1

* check the operating point
op
let outlo = v(outlo)
let outhi = v(outhi)
if (outlo < 0.8) | (outhi < 0.8) | (outlo > v(vddlo) - 0.2) | (outhi > v(vddhi) - 0.2)
  echo "error: operating point off, OUT $&outlo V and $&outhi V"
  quit 1
end

* print S2 minus D at the lowest gain
* Keep the sign, because M7 is fully on there and passes this offset into D as DC current.
let offset = 1e3*(v(xchanhi.xloops.s2) - v(xchanhi.d))
echo "s2_offset_mv = $&offset"

* transimpedance at 1 MHz at both ends
set before = $curplot
ac lin 1 1e6 1e6
strcmp fresh $curplot $before
if $fresh = 0
  echo "error: the ac did not run"
  quit 1
end
let ztlo = db(v(outlo)/i(vsenselo))
let zthi = db(v(outhi)/i(vsensehi))
let span = ztlo - zthi
echo "zt_lo_db = $&ztlo"
echo "zt_hi_db = $&zthi"
echo "span_db = $&span"
.endc
.end
