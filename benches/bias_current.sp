moltia bias output currents into their loads

.include spice/moltia.spice
.include benches/fixture.spice
.include build/subckt/moltia_front.spice
.include build/subckt/moltia_follower.spice
.include build/subckt/moltia_drive.spice

* resonator 1 into the sense node, Cp 100 fF
VDRIVE DRIVE 0 0
Xres DRIVE SENSE resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE SENSE IN 0
CP IN 0 100f

* supply and reference, channel at its highest gain
Xsupply VDD IREFS VCTRL supply vctrl={vctrl_lo}
VREF IREFS IREF 0

* bias outputs through 0 V sources, each positive in its working direction
Xbias VDD 0 IREF NF PF RF NS PS RS ND RD moltia_bias
VNF NF IBN_F 0
VPF IBP_F PF 0
VRF IPR_F RF 0
VNS NS IBN_S 0
VPS IBP_S PS 0
VRS RS IPR_S 0
VND ND IBN_D 0
VRD RD IPR_D 0

* the three blocks that the bias feeds, wired as in the channel
Xfront VDD 0 IN IN D IBN_F IBP_F IPR_F moltia_front
Xfollower VDD 0 D D S2 VCTRL IBN_S IBP_S IPR_S moltia_follower
Xdrive VDD 0 S2 OUT IBN_D IPR_D moltia_drive
CL OUT 0 2p

.control
set num_threads=1

* check the operating point
op
let vin = v(in)
let vd = v(d)
let vout = v(out)
if (vin < 1.5) | (vin > v(vdd) - 0.3) | (vd < 0.8) | (vout < 0.8) | (vout > v(vdd) - 0.2)
  echo "error: operating point off, IN $&vin V, D $&vd V, OUT $&vout V"
  quit 1
end

* reference and output currents
let iref = i(vref)*1e6
let ibnf = i(vnf)*1e6
let ibns = i(vns)*1e6
let ibnd = i(vnd)*1e6
let ibpf = i(vpf)*1e6
let ibps = i(vps)*1e6
let iprf = i(vrf)*1e9
let iprs = i(vrs)*1e9
let iprd = i(vrd)*1e9
if (ibnf < 1) | (ibns < 1) | (ibnd < 1) | (ibpf < 1) | (ibps < 1)
  echo "error: a bias output carries no current, IBN_F $&ibnf uA, IBN_S $&ibns uA, IBN_D $&ibnd uA, IBP_F $&ibpf uA, IBP_S $&ibps uA"
  quit 1
end
if (iprf <= 0) | (iprs <= 0) | (iprd <= 0)
  echo "error: a pseudo-resistor current is off, IPR_F $&iprf nA, IPR_S $&iprs nA, IPR_D $&iprd nA"
  quit 1
end
echo "iref_ua = $&iref"
echo "ibn_f_ua = $&ibnf"
echo "ibn_s_ua = $&ibns"
echo "ibn_d_ua = $&ibnd"
echo "ibp_f_ua = $&ibpf"
echo "ibp_s_ua = $&ibps"
echo "ipr_f_na = $&iprf"
echo "ipr_s_na = $&iprs"
echo "ipr_d_na = $&iprd"
.endc
.end
