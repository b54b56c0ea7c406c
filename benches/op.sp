moltia operating point at both ends of the gain pin

.include spice/moltia.spice
.include benches/fixture.spice

* resonator 1 into two channels, one at each end of the gain pin
VDRIVE DRIVE 0 DC 0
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

* operating point only
op

* check the operating point
let inlo = v(inlo)
let inhi = v(inhi)
let outlo = v(outlo)
let outhi = v(outhi)
if (inlo < 1.5) | (inhi < 1.5) | (outlo < 0.8) | (outhi < 0.8) | (outlo > v(vddlo) - 0.2) | (outhi > v(vddhi) - 0.2)
  echo "error: operating point off, IN $&inlo V and $&inhi V, OUT $&outlo V and $&outhi V"
  quit 1
end

* pin levels at both ends
echo "lo_vctrl_dc = $&v(vctrllo)"
echo "lo_in_dc = $&v(inlo)"
echo "lo_out_dc = $&v(outlo)"
echo "hi_vctrl_dc = $&v(vctrlhi)"
echo "hi_in_dc = $&v(inhi)"
echo "hi_out_dc = $&v(outhi)"

* Build each @-name and figure name from pieces, because ngspice reads a dot or a bracket after $dev as part of the variable.
* Figure names take underscores, the only separator that signoff reads.
* PSP reports its operating point with the polarity and any source-drain swap taken out, so PMOS values are positive in saturation.
set head = "@n.xchan"
set mid = ".xloops."
set nsg = ".nsg13_hv_"
set dot = "."
set open = "["
set bar = "_"
foreach end lo hi

* bias NMOS
  set cell = xbias
  set kind = nmos
  foreach dev xmn0 xmn0c xmn1 xmn1c xmn2 xmn2c xmn3 xmn3c xmn4 xmn4c xmn5 xmnf xmnfo
    foreach quantity ids vgs vds vdss
      let value = $head$end$mid$cell$dot$dev$nsg$kind$open$quantity]
      echo "$end$bar$cell$bar$dev$bar$quantity = $&value"
    end
  end

* bias PMOS
  set cell = xbias
  set kind = pmos
  foreach dev xmp0 xmp0c xmpcb xmp2 xmp2c xmp3 xmp3c xmp4 xmp4c xmps xmpso xmpdo xmpf
    foreach quantity ids vgs vds vdss
      let value = $head$end$mid$cell$dot$dev$nsg$kind$open$quantity]
      echo "$end$bar$cell$bar$dev$bar$quantity = $&value"
    end
  end

* first stage NMOS
  set cell = xfront
  set kind = nmos
  foreach dev xmn2 xmn1 xmnc xmnd xmnf
    foreach quantity ids vgs vds vdss
      let value = $head$end$mid$cell$dot$dev$nsg$kind$open$quantity]
      echo "$end$bar$cell$bar$dev$bar$quantity = $&value"
    end
  end

* first stage PMOS
  set cell = xfront
  set kind = pmos
  foreach dev xmca xm1 xm2 xm1r xm2r xm4 xmpr xmpa xmpb
    foreach quantity ids vgs vds vdss
      let value = $head$end$mid$cell$dot$dev$nsg$kind$open$quantity]
      echo "$end$bar$cell$bar$dev$bar$quantity = $&value"
    end
  end

* follower NMOS
  set cell = xfollower
  set kind = nmos
  foreach dev xmn0 xmn1 xm7 xmrr xmra xmrb xmns
    foreach quantity ids vgs vds vdss
      let value = $head$end$mid$cell$dot$dev$nsg$kind$open$quantity]
      echo "$end$bar$cell$bar$dev$bar$quantity = $&value"
    end
  end

* follower PMOS
  set cell = xfollower
  set kind = pmos
  foreach dev xmp0 xmp0c xm6 xm6c xm5 xmpr xmprc xm4r xm5r xmf xmfr
    foreach quantity ids vgs vds vdss
      let value = $head$end$mid$cell$dot$dev$nsg$kind$open$quantity]
      echo "$end$bar$cell$bar$dev$bar$quantity = $&value"
    end
  end

* drive stage NMOS
  set cell = xdrive
  set kind = nmos
  foreach dev xm0c xm0 xmr xmpa xmpb xm9 xm8
    foreach quantity ids vgs vds vdss
      let value = $head$end$mid$cell$dot$dev$nsg$kind$open$quantity]
      echo "$end$bar$cell$bar$dev$bar$quantity = $&value"
    end
  end
end
.endc
.end
