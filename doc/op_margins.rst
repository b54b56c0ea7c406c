Operating-point margins
=======================

``make op-margins`` wrote this page from the runs it keeps in ``build/op/``. Do not edit it by hand. Rerun the target instead.

Every transistor of the channel must be saturated, apart from the few listed below. ``benches/op.sp`` feeds the channel as the zt bench does and takes one operating point on the schematic netlists, with one copy of the channel at each end of the gain pin (VCTRL 1.5 V and 3.3 V). The margin is Vds - Vdsat, with Vdsat the PSP model's ``vdss``. PSP reports PMOS values with the signs that make the margin positive in saturation. These values were compared once with the node voltages at tt, for ``xbias.xmn2c``, ``xbias.xmpcb``, ``xfront.xm2`` and the reversed pseudo-resistor ``xfront.xmpa``, and the target does not repeat that comparison. You can print every device at one corner with ``make op CORNER=name``.

Smallest margins
----------------

The three smallest margins among devices that must be saturated, and every such device whose margin is negative.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - corner
     - VCTRL
     - smallest
     - second
     - third
     - not saturated
   * - ``tt``
     - 1.5 V
     - ``xbias.xmp0`` 0.146 V
     - ``xbias.xmp2`` 0.146 V
     - ``xbias.xmp4`` 0.147 V
     - none
   * - ``tt``
     - 3.3 V
     - ``xbias.xmp0`` 0.146 V
     - ``xbias.xmp2`` 0.146 V
     - ``xbias.xmp4`` 0.147 V
     - none
   * - ``ss_cold``
     - 1.5 V
     - ``xbias.xmp2`` 0.136 V
     - ``xbias.xmp0`` 0.136 V
     - ``xbias.xmp4`` 0.137 V
     - none
   * - ``ss_cold``
     - 3.3 V
     - ``xbias.xmp2`` 0.136 V
     - ``xbias.xmp0`` 0.136 V
     - ``xbias.xmp4`` 0.137 V
     - none
   * - ``ss_hot``
     - 1.5 V
     - ``xbias.xmn2c`` 0.121 V
     - ``xbias.xmn4c`` 0.127 V
     - ``xdrive.xm0`` 0.143 V
     - none
   * - ``ss_hot``
     - 3.3 V
     - ``xbias.xmn2c`` 0.121 V
     - ``xbias.xmn4c`` 0.127 V
     - ``xdrive.xm0`` 0.143 V
     - none
   * - ``ff_cold``
     - 1.5 V
     - ``xbias.xmp0`` 0.135 V
     - ``xbias.xmp2`` 0.136 V
     - ``xbias.xmp4`` 0.137 V
     - none
   * - ``ff_cold``
     - 3.3 V
     - ``xbias.xmp0`` 0.135 V
     - ``xbias.xmp2`` 0.136 V
     - ``xbias.xmp4`` 0.137 V
     - none
   * - ``ff_hot``
     - 1.5 V
     - ``xdrive.xm0`` 0.079 V
     - ``xfront.xmpr`` 0.100 V
     - ``xdrive.xm8`` 0.100 V
     - none
   * - ``ff_hot``
     - 3.3 V
     - ``xdrive.xm0`` 0.079 V
     - ``xfront.xmpr`` 0.100 V
     - ``xdrive.xm8`` 0.100 V
     - none
   * - ``ss_cold_hv``
     - 1.5 V
     - ``xbias.xmp0`` 0.137 V
     - ``xbias.xmp2`` 0.137 V
     - ``xbias.xmp4`` 0.138 V
     - none
   * - ``ss_cold_hv``
     - 3.3 V
     - ``xbias.xmp0`` 0.137 V
     - ``xbias.xmp2`` 0.137 V
     - ``xbias.xmp4`` 0.138 V
     - none
   * - ``ff_hot_lv``
     - 1.5 V
     - ``xdrive.xm0`` 0.078 V
     - ``xdrive.xm8`` 0.090 V
     - ``xfront.xmpr`` 0.099 V
     - none
   * - ``ff_hot_lv``
     - 3.3 V
     - ``xdrive.xm0`` 0.078 V
     - ``xdrive.xm8`` 0.090 V
     - ``xfront.xmpr`` 0.099 V
     - none
   * - ``ss_hot_bcs``
     - 1.5 V
     - ``xdrive.xm0`` 0.073 V
     - ``xdrive.xm8`` 0.082 V
     - ``xfollower.xmp0`` 0.118 V
     - none
   * - ``ss_hot_bcs``
     - 3.3 V
     - ``xdrive.xm0`` 0.073 V
     - ``xdrive.xm8`` 0.082 V
     - ``xfollower.xmp0`` 0.118 V
     - none
   * - ``ff_cold_wcs``
     - 1.5 V
     - ``xbias.xmp0`` 0.135 V
     - ``xbias.xmp2`` 0.136 V
     - ``xbias.xmp4`` 0.137 V
     - none
   * - ``ff_cold_wcs``
     - 3.3 V
     - ``xbias.xmp0`` 0.135 V
     - ``xbias.xmp2`` 0.136 V
     - ``xbias.xmp4`` 0.137 V
     - none

Devices out of saturation
-------------------------

Every device that must be saturated is saturated at every corner and both ends of the gain pin.

Corners
-------

The first five are the locked corners, and the rest are the crossings of ``benches/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 14 16 16

   * - corner
     - transistors
     - VDD
     - temperature
     - resistors
     - capacitors
   * - ``tt``
     - mos_tt
     - 3.3 V
     - 27 C
     - res_typ
     - cap_typ
   * - ``ss_cold``
     - mos_ss
     - 3 V
     - -20 C
     - res_wcs
     - cap_wcs
   * - ``ss_hot``
     - mos_ss
     - 3 V
     - 85 C
     - res_wcs
     - cap_wcs
   * - ``ff_cold``
     - mos_ff
     - 3.6 V
     - -20 C
     - res_bcs
     - cap_bcs
   * - ``ff_hot``
     - mos_ff
     - 3.6 V
     - 85 C
     - res_bcs
     - cap_bcs
   * - ``ss_cold_hv``
     - mos_ss
     - 3.6 V
     - -20 C
     - res_wcs
     - cap_wcs
   * - ``ff_hot_lv``
     - mos_ff
     - 3 V
     - 85 C
     - res_bcs
     - cap_bcs
   * - ``ss_hot_bcs``
     - mos_ss
     - 3 V
     - 85 C
     - res_bcs
     - cap_bcs
   * - ``ff_cold_wcs``
     - mos_ff
     - 3.6 V
     - -20 C
     - res_wcs
     - cap_wcs

Devices that need not be saturated
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - device
     - reason
   * - ``xfront.xmpa``
     - pseudo-resistor between X and IN, Vds near 0
   * - ``xfront.xmpb``
     - pseudo-resistor between X and IN, Vds near 0
   * - ``xfront.xmnf``
     - MOS resistor of the sink-bias filter, no DC current
   * - ``xfollower.xmf``
     - MOS resistor of the PB filter, no DC current
   * - ``xfollower.xm7``
     - triode switch on the gain pin, S2 and D at one DC level
   * - ``xfollower.xmra``
     - G2 pseudo-resistor, Vds near 0
   * - ``xfollower.xmrb``
     - G2 pseudo-resistor, Vds near 0
   * - ``xdrive.xmpa``
     - M8 gate pseudo-resistor, Vds near 0
   * - ``xdrive.xmpb``
     - M8 gate pseudo-resistor, Vds near 0

The runs took 20 s of wall time, one after another with ``-j 2`` each. The schematics were those of commit 3e52057 with no uncommitted changes to xschem/, spice/, benches/ or signoff/.
