* moltia bench fixture

* series-RLC resonator with feedthrough C0
.subckt resonator drive sense f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
.param lm={q*rm/(2*3.141592653589793*f0)}
.param cm={1/((2*3.141592653589793*f0)*(2*3.141592653589793*f0)*lm)}
Rm drive motion {rm}
Lm motion plate {lm}
Cm plate sense {cm}
C0 drive sense {c0}
.ends resonator

* supply, reference current and gain pin
* IREF comes from VDD through 10 MOhm, and VCTRL through 1 kOhm of source resistance.
.subckt supply VDD IREF VCTRL vctrl=1.5
VDD VDD 0 {vdd}
IREF VDD IREF DC 10u
RREF VDD IREF 10Meg
VGAIN GAIN 0 {vctrl}
RGAIN GAIN VCTRL 1k
.ends supply
