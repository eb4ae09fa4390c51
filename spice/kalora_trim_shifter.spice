* Kalora trim shifter, static, 1.2 V trim pin to a VDDA bit and its complement
.subckt kalora_trim_shifter PIN BIT BITN VBP VDDA VSS

* Static on purpose: the sense node is a single-valued function of the pin, so a DC
* walk or a fresh operating point has one root. The latching cells of the row and
* column lines have two.

* pull-up, one trim tail unit without its cascode
* The sense node has no conductance but the pull-up's once the pin falls, and a DC step
* must carry it to VDDA by Newton. With a cascode on VCP, a pin falling from VDDD to 0
* took 130 to 160 iterations at typical and fell back to gmin stepping on the trim walk
* (26 of 63 steps). The bare unit converges in one step at every corner.
xp_src sense VBP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1  ; about 0.25 uA from VBP

* pin device
* Short, for a low Early voltage. When the pin rises, Newton's first steps meet the pin
* device and the pull-up both saturated, and the sense node overshoots by about the pin
* device's Early voltage. At l = 2 um that was tens of volts, and the trim walk fell back
* to gmin stepping on eight of ten mismatch samples.
xn_pin sense PIN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1  ; many times 0.25 uA at 1.08 V and slow_cold

* bit and complement on VDDA
xp_bit BIT sense VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_bit BIT sense VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xp_bitn BITN BIT VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_bitn BITN BIT VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* estimated wire loads
cw_sense sense VSS 1f
cw_bit BIT VSS 5f
cw_bitn BITN VSS 5f
.ends kalora_trim_shifter
