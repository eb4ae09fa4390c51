* Kalora output buffer with offset trim

* one trim unit pair, the main pair's unit device at the same current
.subckt kalora_trim_pair GA GB DA DB VBP VCP VDDA
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1  ; tail unit, 0.25 uA, W/L of 0.5 for Vdsat near 0.2 V
xp_casc src VCP ptail VDDA sg13_hv_pmos w=2u l=2u ng=1  ; the tail cascode's unit
xp_a DA GA src src sg13_hv_pmos w=0.7u l=2.8u ng=1  ; input unit, 2I/gm near 0.2 V at 0.125 uA
xp_b DB GB src src sg13_hv_pmos w=0.7u l=2.8u ng=1
.ends kalora_trim_pair

* gate switches of one trim bit
* A bit high puts the A gates (non-inverting side) on TRIM_HI and the B gates on
* TRIM_LO. Both taps sit near 0.25 V, so plain nMOS pass devices are enough.
.subckt kalora_trim_switch BIT GA GB TRIM_LO TRIM_HI VDDA VSS
xp_inv BITN BIT VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_inv BITN BIT VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_a_hi GA BIT TRIM_HI VSS sg13_hv_nmos w=1u l=0.5u ng=1
xn_a_lo GA BITN TRIM_LO VSS sg13_hv_nmos w=1u l=0.5u ng=1
xn_b_lo GB BIT TRIM_LO VSS sg13_hv_nmos w=1u l=0.5u ng=1
xn_b_hi GB BITN TRIM_HI VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends kalora_trim_switch

.subckt kalora_buffer VDDD VDDA VSS INP INN OUT TRIM_LO TRIM_HI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 VBP VCP VBN VCN

* main tail, 120 tail units for 30 uA
* At slow_cold and code 1023 the tail node is near 2.27 V, so the unit and its cascode
* share 0.73 V. Units at four times the first W/L, same area, leave 0.1 V over each Vdsat.
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=240u l=4u ng=120
xp_tail_casc tail VCP ptail VDDA sg13_hv_pmos w=240u l=2u ng=120

* main pair, 120 units a side, wells on the common source
xp_inp fold_b INP tail tail sg13_hv_pmos w=84u l=2.8u ng=120  ; 1/120 of the pair per trim unit sets the step
xp_inn fold_a INN tail tail sg13_hv_pmos w=84u l=2.8u ng=120  ; 0.7 by 2.8 um units, the W/L of 1 by 4 um at half the gate area

* folded cascode, sinks at 8 bias units
* The sink and the nMOS cascode share the output nMOS's gate level, 0.64 V at fast_hot.
* Sink units of 16u/4u (Vdsat about 0.2 V) and cascode fingers of 5u/1u (0.16 V) leave
* both about 0.14 V over saturation there. The sinks' current mismatch sets most of the
* trimmed offset's drift over temperature, so their units are 16 times the first area.
xn_sink_a fold_a VBN VSS VSS sg13_hv_nmos w=128u l=4u ng=8  ; 40 uA, above the 38 uA a fold node takes in slew
xn_sink_b fold_b VBN VSS VSS sg13_hv_nmos w=128u l=4u ng=8
xn_casc_a low_a VCN fold_a VSS sg13_hv_nmos w=40u l=1u ng=8  ; its drain sits one output Vgs up
xn_casc_b gate_n VCN fold_b VSS sg13_hv_nmos w=40u l=1u ng=8

* top mirror, low-voltage cascode
* The mirror and its cascode share the output pMOS's source-gate voltage, 0.67 V at
* fast_hot, so both run at low Vdsat (0.16 and 0.2 V).
xp_top_a mid_a high_a VDDA VDDA sg13_hv_pmos w=42.4u l=1u ng=8  ; Vsg at 18 uA equals the output pMOS's, so high_a sits on gate_p
xp_top_b mid_b high_a VDDA VDDA sg13_hv_pmos w=42.4u l=1u ng=8
xp_casc_a high_a VCP mid_a VDDA sg13_hv_pmos w=32u l=1u ng=8  ; twice the first W/L
xp_casc_b gate_p VCP mid_b VDDA sg13_hv_pmos w=32u l=1u ng=8

* class-AB control, replica on the mirror input side
xp_float_a low_a ab_p high_a VDDA sg13_hv_pmos w=8u l=1u ng=1  ; twice the gate-level device, so about 100 uA quiescent
xn_float_a high_a ab_n low_a VSS sg13_hv_nmos w=4u l=1u ng=1
xp_float_b gate_n ab_p gate_p VDDA sg13_hv_pmos w=8u l=1u ng=1
xn_float_b gate_p ab_n gate_n VSS sg13_hv_nmos w=4u l=1u ng=1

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
xp_out OUT gate_p VDDA VDDA sg13_hv_pmos w=100u l=0.5u ng=10  ; 1 mS at 100 uA, sources 160 uA with margin
xn_out OUT gate_n VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4  ; sinks 85 uA at 0.25 V with its gate near 1 V

* cascode Miller compensation, 8.9 pF
* Most of it goes to the nMOS cascode source. The pMOS cascode source follows
* VDDA, so its share is kept to 1.5 pF to hold PSRR at 100 kHz near 40 dB. It
* can't go to zero, because the gain margin then falls to 9 dB. The total was 12 pF
* until the input pair was halved, and the full-scale steps at slow_hot then needed
* the faster slew and unity-gain frequency to settle within 1 us.
xc_comp_n OUT fold_b cap_cmim w=70u l=70u
xc_comp_p OUT mid_b cap_cmim w=32u l=32u

* trim pins from the 1.2 V trim register, lifted to VDDA
xs_lift0 TRIM0 bit0 VDDD VDDA VSS kalora_level_shifter
xs_lift1 TRIM1 bit1 VDDD VDDA VSS kalora_level_shifter
xs_lift2 TRIM2 bit2 VDDD VDDA VSS kalora_level_shifter
xs_lift3 TRIM3 bit3 VDDD VDDA VSS kalora_level_shifter
xs_lift4 TRIM4 bit4 VDDD VDDA VSS kalora_level_shifter
xs_lift5 TRIM5 bit5 VDDD VDDA VSS kalora_level_shifter

* trim switches
xs_bit0 bit0 ga0 gb0 TRIM_LO TRIM_HI VDDA VSS kalora_trim_switch
xs_bit1 bit1 ga1 gb1 TRIM_LO TRIM_HI VDDA VSS kalora_trim_switch
xs_bit2 bit2 ga2 gb2 TRIM_LO TRIM_HI VDDA VSS kalora_trim_switch
xs_bit3 bit3 ga3 gb3 TRIM_LO TRIM_HI VDDA VSS kalora_trim_switch
xs_bit4 bit4 ga4 gb4 TRIM_LO TRIM_HI VDDA VSS kalora_trim_switch
xs_bit5 bit5 ga5 gb5 TRIM_LO TRIM_HI VDDA VSS kalora_trim_switch

* trim pairs, 1 2 4 8 16 32
xt00 ga0 gb0 fold_b fold_a VBP VCP VDDA kalora_trim_pair

xt01 ga1 gb1 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt02 ga1 gb1 fold_b fold_a VBP VCP VDDA kalora_trim_pair

xt03 ga2 gb2 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt04 ga2 gb2 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt05 ga2 gb2 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt06 ga2 gb2 fold_b fold_a VBP VCP VDDA kalora_trim_pair

xt07 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt08 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt09 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt10 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt11 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt12 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt13 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt14 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair

xt15 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt16 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt17 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt18 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt19 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt20 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt21 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt22 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt23 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt24 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt25 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt26 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt27 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt28 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt29 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt30 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair

xt31 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt32 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt33 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt34 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt35 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt36 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt37 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt38 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt39 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt40 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt41 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt42 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt43 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt44 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt45 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt46 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt47 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt48 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt49 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt50 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt51 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt52 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt53 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt54 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt55 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt56 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt57 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt58 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt59 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt60 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt61 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt62 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair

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
