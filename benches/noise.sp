moltia input-referred current noise

.include spice/moltia.spice
.include benches/fixture.spice

* resonator replaced by its 210 aF feedthrough, Cp 100 fF
VDRIVE DRIVE 0 DC 0 AC 1
CFTLO DRIVE SENSELO 210e-18
VSENSELO SENSELO INLO 0
CPLO INLO 0 100f
Xsupplylo VDDLO IREFLO VCTRLLO supply vctrl={vctrl_lo}
Xchanlo VDDLO 0 IREFLO INLO OUTLO VCTRLLO moltia
CLLO OUTLO 0 2p

CFTHI DRIVE SENSEHI 210e-18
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

* transimpedance at 2 MHz
setplot const
let ztlo = 0
let zthi = 0
ac lin 1 2e6 2e6
let const.ztlo = abs(v(outlo)/i(vsenselo))
let const.zthi = abs(v(outhi)/i(vsensehi))

* output noise at 2 MHz, each end of the gain pin
setplot const
let onlo = 0
let onhi = 0
noise v(outlo) vdrive lin 1 2e6 2e6
let const.onlo = onoise_spectrum
noise v(outhi) vdrive lin 1 2e6 2e6
let const.onhi = onoise_spectrum

setplot const
if (ztlo <= 0) | (zthi <= 0) | (onlo <= 0) | (onhi <= 0)
  echo "error: noise or transimpedance missing"
  quit 1
end
let infa = onlo/ztlo*1e15
let inlowfa = onhi/zthi*1e15
let ztdb = db(ztlo)
echo "zt_2mhz_db = $&ztdb"
echo "in_fa = $&infa"
echo "in_low_fa = $&inlowfa"
.endc
.end
