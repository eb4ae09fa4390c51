* Kalora output buffer with offset trim

* one trim unit pair, the main pair's unit device at the same current
.subckt kalora_trim_pair GA GB DA DB VBP VCP VDDA
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1  ; tail unit, 0.25 uA
xp_casc src VCP ptail VDDA sg13_hv_pmos w=1u l=4u ng=1
xp_a DA GA src src sg13_hv_pmos w=1u l=4u ng=1  ; input unit, 2I/gm near 0.2 V at 0.125 uA
xp_b DB GB src src sg13_hv_pmos w=1u l=4u ng=1
.ends kalora_trim_pair

.subckt kalora_buffer VDDD VDDA VSS INP INN OUT TRIM_LO TRIM_HI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 VBP VCP VBN VCN

* main tail, 120 tail units for 30 uA
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=120u l=8u ng=120
xp_tail_casc tail VCP ptail VDDA sg13_hv_pmos w=120u l=4u ng=120

* main pair, 120 units a side, wells on the common source
xp_inp fold_b INP tail tail sg13_hv_pmos w=120u l=4u ng=120  ; 1/120 of the pair per trim unit sets the step
xp_inn fold_a INN tail tail sg13_hv_pmos w=120u l=4u ng=120

* folded cascode, sinks at 8 bias units
xn_sink_a fold_a VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=8  ; 40 uA, above the 38 uA a fold node takes in slew
xn_sink_b fold_b VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=8
xn_casc_a low_a VCN fold_a VSS sg13_hv_nmos w=20u l=1u ng=4  ; wide, its drain sits one output Vgs up
xn_casc_b gate_n VCN fold_b VSS sg13_hv_nmos w=20u l=1u ng=4

* top mirror, low-voltage cascode
xp_top_a mid_a high_a VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4  ; low Vdsat under the shared VCP
xp_top_b mid_b high_a VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4
xp_casc_a high_a VCP mid_a VDDA sg13_hv_pmos w=16u l=1u ng=4
xp_casc_b gate_p VCP mid_b VDDA sg13_hv_pmos w=16u l=1u ng=4

* class-AB control, replica on the mirror input side
xp_float_a low_a ab_p high_a VDDA sg13_hv_pmos w=8u l=1u ng=1  ; twice the gate-level device, so about 100 uA quiescent
xn_float_a high_a ab_n low_a VSS sg13_hv_nmos w=4u l=1u ng=1
xp_float_b gate_n ab_p gate_p VDDA sg13_hv_pmos w=8u l=1u ng=1
xn_float_b gate_p ab_n gate_n VSS sg13_hv_nmos w=4u l=1u ng=1

* class-AB gate levels, output devices scaled by 1/20 at 5 uA
xn_abp_src ab_p_c VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xn_abp_casc ab_p VCN ab_p_c VSS sg13_hv_nmos w=2u l=2u ng=1
xp_abp_float ab_p ab_p ab_p_m VDDA sg13_hv_pmos w=4u l=1u ng=1
xp_abp_out ab_p_m ab_p_m VDDA VDDA sg13_hv_pmos w=5u l=0.5u ng=1
xp_abn_src ab_n_c VBP VDDA VDDA sg13_hv_pmos w=20u l=8u ng=20
xp_abn_casc ab_n VCP ab_n_c VDDA sg13_hv_pmos w=20u l=4u ng=20
xn_abn_float ab_n ab_n ab_n_m VSS sg13_hv_nmos w=2u l=1u ng=1
xn_abn_out ab_n_m ab_n_m VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1

* output stage
xp_out OUT gate_p VDDA VDDA sg13_hv_pmos w=100u l=0.5u ng=10  ; 1 mS at 100 uA, sources 160 uA with margin
xn_out OUT gate_n VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4  ; sinks 85 uA at 0.25 V with its gate near 1 V

* cascode Miller compensation, 12 pF
* Most of it goes to the nMOS cascode source. The pMOS cascode source follows
* VDDA, so its share is kept to 1.5 pF to hold PSRR at 100 kHz near 40 dB. It
* can't go to zero, because the gain margin then falls to 9 dB.
xc_comp_n OUT fold_b cap_cmim w=84u l=84u
xc_comp_p OUT mid_b cap_cmim w=32u l=32u

* trim pins from the 1.2 V trim register, lifted to VDDA
xs_lift0 TRIM0 bit0 VDDD VDDA VSS kalora_level_shifter
xs_lift1 TRIM1 bit1 VDDD VDDA VSS kalora_level_shifter
xs_lift2 TRIM2 bit2 VDDD VDDA VSS kalora_level_shifter
xs_lift3 TRIM3 bit3 VDDD VDDA VSS kalora_level_shifter
xs_lift4 TRIM4 bit4 VDDD VDDA VSS kalora_level_shifter
xs_lift5 TRIM5 bit5 VDDD VDDA VSS kalora_level_shifter

* thermometer decoder and gate switches, code k swaps units 1 to k
xtrim bit0 bit1 bit2 bit3 bit4 bit5 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13
+ ga14 ga15 ga16 ga17 ga18 ga19 ga20 ga21 ga22 ga23 ga24 ga25 ga26 ga27 ga28 ga29 ga30 ga31
+ ga32 ga33 ga34 ga35 ga36 ga37 ga38 ga39 ga40 ga41 ga42 ga43 ga44 ga45 ga46 ga47 ga48 ga49
+ ga50 ga51 ga52 ga53 ga54 ga55 ga56 ga57 ga58 ga59 ga60 ga61 ga62 ga63 gb1 gb2 gb3 gb4 gb5
+ gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gb16 gb17 gb18 gb19 gb20 gb21 gb22 gb23 gb24
+ gb25 gb26 gb27 gb28 gb29 gb30 gb31 gb32 gb33 gb34 gb35 gb36 gb37 gb38 gb39 gb40 gb41 gb42
+ gb43 gb44 gb45 gb46 gb47 gb48 gb49 gb50 gb51 gb52 gb53 gb54 gb55 gb56 gb57 gb58 gb59 gb60
+ gb61 gb62 gb63 TRIM_LO TRIM_HI VDDA VSS kalora_trim_decoder

* trim pairs
xt01 ga1 gb1 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt02 ga2 gb2 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt03 ga3 gb3 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt04 ga4 gb4 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt05 ga5 gb5 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt06 ga6 gb6 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt07 ga7 gb7 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt08 ga8 gb8 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt09 ga9 gb9 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt10 ga10 gb10 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt11 ga11 gb11 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt12 ga12 gb12 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt13 ga13 gb13 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt14 ga14 gb14 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt15 ga15 gb15 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt16 ga16 gb16 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt17 ga17 gb17 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt18 ga18 gb18 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt19 ga19 gb19 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt20 ga20 gb20 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt21 ga21 gb21 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt22 ga22 gb22 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt23 ga23 gb23 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt24 ga24 gb24 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt25 ga25 gb25 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt26 ga26 gb26 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt27 ga27 gb27 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt28 ga28 gb28 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt29 ga29 gb29 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt30 ga30 gb30 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt31 ga31 gb31 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt32 ga32 gb32 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt33 ga33 gb33 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt34 ga34 gb34 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt35 ga35 gb35 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt36 ga36 gb36 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt37 ga37 gb37 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt38 ga38 gb38 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt39 ga39 gb39 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt40 ga40 gb40 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt41 ga41 gb41 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt42 ga42 gb42 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt43 ga43 gb43 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt44 ga44 gb44 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt45 ga45 gb45 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt46 ga46 gb46 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt47 ga47 gb47 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt48 ga48 gb48 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt49 ga49 gb49 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt50 ga50 gb50 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt51 ga51 gb51 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt52 ga52 gb52 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt53 ga53 gb53 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt54 ga54 gb54 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt55 ga55 gb55 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt56 ga56 gb56 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt57 ga57 gb57 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt58 ga58 gb58 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt59 ga59 gb59 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt60 ga60 gb60 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt61 ga61 gb61 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt62 ga62 gb62 fold_b fold_a VBP VCP VDDA kalora_trim_pair
xt63 ga63 gb63 fold_b fold_a VBP VCP VDDA kalora_trim_pair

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
