* Kalora level shifter, VDDD logic level to a VDDA row or column line
.subckt kalora_level_shifter IN OUT VDDD VDDA VSS

* Junction areas and perimeters are left at 0 on every device, so the kit's
* MOS subcircuits compute them from w, l and ng.

* input complement on VDDD
xinv_n in_n IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xinv_p in_n IN VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* pull-downs
* Sized against the pull-ups at sf, VDDD 1.08 V and VDDA 3.6 V, where the
* gates see only 1.08 V. There they sink about 5 times the pull-up current
* at -20 C and 85 C.
xpull_set latch_n IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
xpull_reset latch_p in_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2

* cross-coupled pull-ups
* Long and narrow on purpose, because their current grows with VDDA while
* the pull-downs do not gain from it.
xload_n latch_n latch_p VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1
xload_p latch_p latch_n VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1

* output buffer on VDDA
* The buffer is taken from latch_p, which falls through a pull-down and rises
* through a weak pull-up. The line therefore turns off faster than it turns
* on, and the old row or column is released before the new one closes.
xbuffer_n drive_n latch_p VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xbuffer_p drive_n latch_p VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xout_n OUT drive_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xout_p OUT drive_n VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=2

* estimated wire loads
cwire_in_n in_n VSS 1f
cwire_latch_n latch_n VSS 1f
cwire_latch_p latch_p VSS 1f
cwire_drive_n drive_n VSS 1f
.ends kalora_level_shifter
