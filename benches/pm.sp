moltia loop gain and phase margin

.include spice/moltia.spice
.include benches/fixture.spice

* Loop gain by Tian's double injection, with Middlebrook's combination
* T = (Tv Ti - 1) / (Tv + Ti + 2). Each loop of each gain setting has a
* channel of its own, opened at its junction by a 0 V probe and a current probe.

* first-stage loop at both gain settings, opened between IN and FB
Xsupfl VDDFL IREFFL VCTRLFL supply vctrl={vctrl_lo}
Xresfl 0 SENSEFL resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSEFL SENSEFL INFL 0
CPFL INFL 0 {cp}
Xchfl VDDFL 0 IREFFL INFL FBFL DFL DFL OUTFL VCTRLFL moltia_loops
VPFL INFL FBFL DC 0 AC 1
IPFL 0 INFL DC 0 AC 0
CLFL OUTFL 0 2p

Xsupfh VDDFH IREFFH VCTRLFH supply vctrl={vctrl_hi}
Xresfh 0 SENSEFH resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSEFH SENSEFH INFH 0
CPFH INFH 0 {cp}
Xchfh VDDFH 0 IREFFH INFH FBFH DFH DFH OUTFH VCTRLFH moltia_loops
VPFH INFH FBFH DC 0 AC 1
IPFH 0 INFH DC 0 AC 0
CLFH OUTFH 0 2p

* follower loop at both gain settings, opened between D and DF
Xsupwl VDDWL IREFWL VCTRLWL supply vctrl={vctrl_lo}
Xreswl 0 SENSEWL resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSEWL SENSEWL INWL 0
CPWL INWL 0 {cp}
Xchwl VDDWL 0 IREFWL INWL INWL DWL DFWL OUTWL VCTRLWL moltia_loops
VPWL DWL DFWL DC 0 AC 1
IPWL 0 DWL DC 0 AC 0
CLWL OUTWL 0 2p

Xsupwh VDDWH IREFWH VCTRLWH supply vctrl={vctrl_hi}
Xreswh 0 SENSEWH resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSEWH SENSEWH INWH 0
CPWH INWH 0 {cp}
Xchwh VDDWH 0 IREFWH INWH INWH DWH DFWH OUTWH VCTRLWH moltia_loops
VPWH DWH DFWH DC 0 AC 1
IPWH 0 DWH DC 0 AC 0
CLWH OUTWH 0 2p

.control
set num_threads=1

* check the operating point of every channel
op
foreach channel fl fh wl wh
  let outch = v(out$channel)
  let vddch = v(vdd$channel)
  if (outch < 0.8) | (outch > vddch - 0.2)
    echo "error: operating point off, OUT $&outch V in channel $channel"
    quit 1
  end
end

* voltage injection
set before = $curplot
ac dec 50 1k 1G
strcmp fresh $curplot $before
if $fresh = 0
  echo "error: the voltage-injection ac did not run"
  quit 1
end
set voltage = $curplot

* The combination below names this plot ac1, so it must be the first ac.
strcmp first $voltage ac1
if $first <> 0
  echo "error: the voltage-injection plot is $voltage, not ac1"
  quit 1
end
let tvfl = -v(fbfl)/v(infl)
let tvfh = -v(fbfh)/v(infh)
let tvwl = -v(dfwl)/v(dwl)
let tvwh = -v(dfwh)/v(dwh)

* current injection
alter @vpfl[acmag] = 0
alter @vpfh[acmag] = 0
alter @vpwl[acmag] = 0
alter @vpwh[acmag] = 0
alter @ipfl[acmag] = 1
alter @ipfh[acmag] = 1
alter @ipwl[acmag] = 1
alter @ipwh[acmag] = 1
ac dec 50 1k 1G
strcmp fresh $curplot $voltage
if $fresh = 0
  echo "error: the current-injection ac did not run"
  quit 1
end
let tifl = i(vpfl)/(1 - i(vpfl))
let tifh = i(vpfh)/(1 - i(vpfh))
let tiwl = i(vpwl)/(1 - i(vpwl))
let tiwh = i(vpwh)/(1 - i(vpwh))

* combine
let tfl = (ac1.tvfl*tifl - 1)/(ac1.tvfl + tifl + 2)
let tfh = (ac1.tvfh*tifh - 1)/(ac1.tvfh + tifh + 2)
let twl = (ac1.tvwl*tiwl - 1)/(ac1.tvwl + tiwl + 2)
let twh = (ac1.tvwh*tiwh - 1)/(ac1.tvwh + tiwh + 2)
let magfl = db(tfl)
let magfh = db(tfh)
let magwl = db(twl)
let magwh = db(twh)
let phfl = 180 + 180/pi*cph(tfl)
let phfh = 180 + 180/pi*cph(tfh)
let phwl = 180 + 180/pi*cph(twl)
let phwh = 180 + 180/pi*cph(twh)

* first-stage crossover and margin
let fufl = -1
let fufh = -1
meas ac fufl when magfl=0 fall=last
meas ac fufh when magfh=0 fall=last
if (fufl < 0) | (fufh < 0)
  echo "error: the first-stage loop has no unity crossing"
  quit 1
end
let pmfl = -1000
let pmfh = -1000
meas ac pmfl find phfl at=$&fufl
meas ac pmfh find phfh at=$&fufh
if (pmfl < -999) | (pmfh < -999)
  echo "error: no phase at the first-stage crossover"
  quit 1
end
let front = pmfl
if pmfh < pmfl
  let front = pmfh
end
let fu = fufl/1e6
if fufh < fufl
  let fu = fufh/1e6
end
let worst = front

* follower loop: peak gain, and its margin where it crosses unity
let peakwl = maximum(magwl)
let peakwh = maximum(magwh)
let peak = peakwl
if peakwh > peakwl
  let peak = peakwh
end
if peak > 0
  let fuw = -1
  let pmw = -1000
  if peakwl > peakwh
    meas ac fuw when magwl=0 fall=last
    meas ac pmw find phwl at=$&fuw
  else
    meas ac fuw when magwh=0 fall=last
    meas ac pmw find phwh at=$&fuw
  end
  if (fuw < 0) | (pmw < -999)
    echo "error: the follower loop crosses unity but its margin was not found"
    quit 1
  end
  echo "follower_deg = $&pmw"
  if pmw < worst
    let worst = pmw
  end
end

let fulmhz = fufl/1e6
let fuhmhz = fufh/1e6
echo "front_lo_deg = $&pmfl"
echo "front_hi_deg = $&pmfh"
echo "fu_lo_mhz = $&fulmhz"
echo "fu_hi_mhz = $&fuhmhz"
echo "front_deg = $&front"
echo "fu_mhz = $&fu"
echo "follower_peak_db = $&peak"
echo "worst_deg = $&worst"
.endc
.end
