* Kalora output buffer with offset trim

.subckt kalora_buffer VDDA VSS INP INN OUT TRIM_SEL TRIM_MID VBP VCP VBN VCN

* main tail, 120 tail units for 30 uA
* At slow_cold and code 1023 the tail node is near 2.27 V, so the unit and its cascode
* share 0.73 V. Units at four times the first W/L, same area, leave 0.1 V over each Vdsat.
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=240u l=4u ng=120
xp_tail_casc tail VCP ptail VDDA sg13_hv_pmos w=240u l=2u ng=120

* main pair, 120 units a side, wells on the common source
xp_inp fold_b INP tail tail sg13_hv_pmos w=84u l=2.8u ng=120  ; 0.7 by 2.8 um units, the W/L of 1 by 4 um at half the gate area
xp_inn fold_a INN tail tail sg13_hv_pmos w=84u l=2.8u ng=120

* auxiliary trim pair, 126 of the main pair's units a side at the same current a unit
* TRIM_SEL runs 16 mV either side of TRIM_MID, so a trim step is 126/120 of one trim
* string unit, 0.533 mV. Like units on one mirror make the two pairs compress alike,
* and the correction holds over temperature.
xp_aux_tail paux VBP VDDA VDDA sg13_hv_pmos w=252u l=4u ng=126
xp_aux_casc aux VCP paux VDDA sg13_hv_pmos w=252u l=2u ng=126
xp_aux_sel fold_b TRIM_SEL aux aux sg13_hv_pmos w=88.2u l=2.8u ng=126
xp_aux_mid fold_a TRIM_MID aux aux sg13_hv_pmos w=88.2u l=2.8u ng=126

* folded cascode, sinks at 10 bias units
* The sink and the nMOS cascode share the output nMOS's gate level, 0.64 V at fast_hot.
* Sink units of 16u/4u (Vdsat about 0.2 V) and cascode fingers of 5u/1u (0.16 V) leave
* both about 0.14 V over saturation there. The sinks' current mismatch sets most of the
* trimmed offset's drift over temperature, so their units are 16 times the first area.
xn_sink_a fold_a VBN VSS VSS sg13_hv_nmos w=160u l=4u ng=10  ; 50 uA, above the 46 uA a fold node takes in slew
xn_sink_b fold_b VBN VSS VSS sg13_hv_nmos w=160u l=4u ng=10
xn_casc_a low_a VCN fold_a VSS sg13_hv_nmos w=50u l=1u ng=10  ; its drain sits one output Vgs up
xn_casc_b gate_n VCN fold_b VSS sg13_hv_nmos w=50u l=1u ng=10

* top mirror, low-voltage cascode
* The mirror and its cascode share the output pMOS's source-gate voltage, 0.67 V at
* fast_hot, so both run at low Vdsat (0.16 and 0.2 V).
xp_top_a mid_a high_a VDDA VDDA sg13_hv_pmos w=42.4u l=1u ng=8  ; Vsg at 19.3 uA equals the output pMOS's at code 512, so high_a sits on gate_p
xp_top_b mid_b high_a VDDA VDDA sg13_hv_pmos w=42.4u l=1u ng=8
xp_casc_a high_a VCP mid_a VDDA sg13_hv_pmos w=32u l=1u ng=8  ; twice the first W/L
xp_casc_b gate_p VCP mid_b VDDA sg13_hv_pmos w=32u l=1u ng=8

* class-AB control, replica on the mirror input side
* The floating and output devices come in fingers as wide as their copies in the gate
* level references below, so each ratio is one of like fingers. With 10 um output fingers
* against 2 and 5 um copies the output side's split moved with process and temperature,
* and the replica's balance at code 512 spread over 40 mV from ff at -20 C to ss at 85 C.
xp_float_a low_a ab_p high_a VDDA sg13_hv_pmos w=8u l=1u ng=2  ; two fingers of the gate-level device, so about 110 uA quiescent
xn_float_a high_a ab_n low_a VSS sg13_hv_nmos w=4u l=1u ng=2
xp_float_b gate_n ab_p gate_p VDDA sg13_hv_pmos w=8u l=1u ng=2
xn_float_b gate_p ab_n gate_n VSS sg13_hv_nmos w=4u l=1u ng=2

* class-AB gate levels, output devices scaled by 1/20 at 5 uA
xn_abp_src ab_p_c VBN VSS VSS sg13_hv_nmos w=16u l=4u ng=1  ; one sink unit
xn_abp_casc ab_p VCN ab_p_c VSS sg13_hv_nmos w=10u l=1u ng=2  ; two cascode fingers, about the folded cascode's density
xp_abp_float ab_p ab_p ab_p_m VDDA sg13_hv_pmos w=4u l=1u ng=1
xp_abp_out ab_p_m ab_p_m VDDA VDDA sg13_hv_pmos w=5u l=0.5u ng=1
xp_abn_src ab_n_c VBP VDDA VDDA sg13_hv_pmos w=40u l=4u ng=20
xp_abn_casc ab_n VCP ab_n_c VDDA sg13_hv_pmos w=40u l=2u ng=20
xn_abn_float ab_n ab_n ab_n_m VSS sg13_hv_nmos w=2u l=1u ng=1
xn_abn_out ab_n_m ab_n_m VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1

* output stage
xp_out OUT gate_p VDDA VDDA sg13_hv_pmos w=100u l=0.5u ng=20  ; 1 mS at 100 uA, sources 160 uA with margin; 5u fingers like xp_abp_out
xn_out OUT gate_n VSS VSS sg13_hv_nmos w=40u l=0.5u ng=20  ; sinks 85 uA at 0.25 V with its gate near 1 V; 2u fingers like xn_abn_out

* cascode Miller compensation, 8.9 pF
* Most of it goes to the nMOS cascode source. The pMOS cascode source follows
* VDDA, so its share is kept to 1.5 pF to hold PSRR at 100 kHz near 40 dB. It
* can't go to zero, because the gain margin then falls to 9 dB. The total was 12 pF
* until the input pair was halved, and the full-scale steps at slow_hot then needed
* the faster slew and unity-gain frequency to settle within 1 us.
xc_comp_n OUT fold_b cap_cmim w=70u l=70u
xc_comp_p OUT mid_b cap_cmim w=32u l=32u

* estimated wire loads
cw_inp INP VSS 30f
cw_inn INN VSS 30f
cw_out OUT VSS 50f
cw_fold_a fold_a VSS 40f
cw_fold_b fold_b VSS 40f
cw_gate_p gate_p VSS 20f
cw_gate_n gate_n VSS 20f
cw_tail tail VSS 30f
.ends kalora_buffer
