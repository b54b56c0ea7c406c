moltia input-referred current noise against frequency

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

* transimpedance on the noise grid
setplot const
let ztlo = 0
let zthi = 0
ac dec 20 10k 20Meg
let const.ztlo = abs(v(outlo)/i(vsenselo))
let const.zthi = abs(v(outhi)/i(vsensehi))

* output noise at each end of the gain pin, referred to the input
setplot const
let inlo = 0
let inhi = 0
let noisefreq = 0
* Step back from the integrated-noise plot that a swept noise run leaves current.
noise v(outlo) vdrive dec 20 10k 20Meg
setplot previous
let const.inlo = onoise_spectrum/const.ztlo*1e15
noise v(outhi) vdrive dec 20 10k 20Meg
setplot previous
let const.inhi = onoise_spectrum/const.zthi*1e15
let const.noisefreq = real(frequency)

* check both curves
setplot const
let points = length(ztlo)
if (length(inlo) <> points) | (length(inhi) <> points) | (length(noisefreq) <> points)
  echo "error: the noise and AC grids differ"
  quit 1
end
if (minimum(ztlo) <= 0) | (minimum(zthi) <= 0) | (minimum(inlo) <= 0) | (minimum(inhi) <= 0)
  echo "error: noise or transimpedance missing"
  quit 1
end

* value at 2 MHz, interpolated on the log grid
let k = 1
let lo2m = -1
let hi2m = -1
while k < points
  if (noisefreq[k - 1] <= 2e6) & (noisefreq[k] > 2e6)
    let weight = log(2e6/noisefreq[k - 1])/log(noisefreq[k]/noisefreq[k - 1])
    let lo2m = inlo[k - 1] + weight*(inlo[k] - inlo[k - 1])
    let hi2m = inhi[k - 1] + weight*(inhi[k] - inhi[k - 1])
  end
  let k = k + 1
end
if (lo2m < 0) | (hi2m < 0)
  echo "error: 2 MHz is outside the noise sweep"
  quit 1
end
echo "in_2mhz_fa = $&lo2m"
echo "in_low_2mhz_fa = $&hi2m"

* write both curves against frequency
setplot new
let noisefrequency = const.noisefreq*1
let noiselo = const.inlo*1
let noisehi = const.inhi*1
setscale noisefrequency
set wr_singlescale
wrdata noise_frequency.dat noiselo noisehi
.endc
.end
