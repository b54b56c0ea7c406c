moltia transimpedance against Cp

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

* sweep Cp at 1 MHz
* Every step is preset to -1000 dB and every plot cleared first, so a failed
* ac leaves no old vector to read and its step stops the run.
setplot const
let ztlo = vector(5) * 0 - 1000
let zthi = vector(5) * 0 - 1000
let k = 0
foreach cval 20e-15 50e-15 100e-15 150e-15 200e-15
  alter cplo = $cval
  alter cphi = $cval
  destroy all
  ac lin 1 1e6 1e6
  let const.ztlo[k] = db(v(outlo)/i(vsenselo))
  let const.zthi[k] = db(v(outhi)/i(vsensehi))
  let k = k + 1
end
setplot const
if (minimum(ztlo) < 0) | (minimum(zthi) < 0)
  echo "error: a Cp step gave no transimpedance"
  quit 1
end
let spreadlo = maximum(ztlo) - minimum(ztlo)
let spreadhi = maximum(zthi) - minimum(zthi)
let spread = spreadlo
if spreadhi > spreadlo
  let spread = spreadhi
end
let zt100 = ztlo[2]
echo "zt_100f_db = $&zt100"
echo "spread_lo_db = $&spreadlo"
echo "spread_hi_db = $&spreadhi"
echo "zt_spread_db = $&spread"
.endc
.end
