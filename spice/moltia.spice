* moltia channel

* channel with both loop junctions brought out
* FB is the input side of C1 and the pseudo-resistor, DF the D side of M7.
* The channel ties FB to IN and DF to D; the loop-gain bench opens them.
.subckt moltia_loops VDD VSS IREF IN FB D DF OUT VCTRL
Xbias VDD VSS IREF IBN_F IBP_F IPR_F IBN_S IBP_S IPR_S IBN_D IPR_D moltia_bias
Xfront VDD VSS IN FB D IBN_F IBP_F IPR_F moltia_front
Xfollower VDD VSS D DF S2 VCTRL IBN_S IBP_S IPR_S moltia_follower
Xdrive VDD VSS S2 OUT IBN_D IPR_D moltia_drive

* Estimated loads of the wiring between blocks. Each drawn block carries its
* own extracted wiring, so these stand only for the routing of a top that
* joins the blocks, which is not drawn yet.
XWIN IN VSS cparasitic C=4f
XWD D VSS cparasitic C=8f
XWS2 S2 VSS cparasitic C=8f
XWOUT OUT VSS cparasitic C=10f
XWNF IBN_F VSS cparasitic C=15f
XWPF IBP_F VSS cparasitic C=15f
XWRF IPR_F VSS cparasitic C=15f
XWNS IBN_S VSS cparasitic C=15f
XWPS IBP_S VSS cparasitic C=15f
XWRS IPR_S VSS cparasitic C=15f
XWND IBN_D VSS cparasitic C=15f
XWRD IPR_D VSS cparasitic C=15f
.ends moltia_loops

* channel
.subckt moltia VDD VSS IREF IN OUT VCTRL
Xloops VDD VSS IREF IN IN D D OUT VCTRL moltia_loops
.ends moltia
