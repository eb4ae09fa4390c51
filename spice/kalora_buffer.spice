* Kalora output buffer with offset trim

* one trim unit pair, the main pair's unit device at the same current
.subckt kalora_trim_pair GA GB DA DB VBP VCP VDDA
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1  ; tail unit, 0.25 uA
xp_casc src VCP ptail VDDA sg13_hv_pmos w=1u l=4u ng=1
xp_a DA GA src src sg13_hv_pmos w=1u l=4u ng=1  ; input unit, 2I/gm near 0.2 V at 0.125 uA
xp_b DB GB src src sg13_hv_pmos w=1u l=4u ng=1
.ends kalora_trim_pair

* static decode gates on VDDA, all near minimum size
.subckt kalora_trim_inv A Y VDDA VSS
xp Y A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn Y A VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends kalora_trim_inv

.subckt kalora_trim_nand2 A B Y VDDA VSS
xp_a Y A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_b Y B VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_a Y A mid VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b mid B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends kalora_trim_nand2

.subckt kalora_trim_nand3 A B C Y VDDA VSS
xp_a Y A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_b Y B VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_c Y C VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_a Y A mid_a VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b mid_a B mid_b VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_c mid_b C VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends kalora_trim_nand3

.subckt kalora_trim_nor2 A B Y VDDA VSS
xp_a mid A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_b Y B mid VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_a Y A VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b Y B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends kalora_trim_nor2

.subckt kalora_trim_nor3 A B C Y VDDA VSS
xp_a mid_a A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_b mid_b B mid_a VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_c Y C mid_b VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_a Y A VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b Y B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_c Y C VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends kalora_trim_nor3

* Y = not (A1 A2 + B)
.subckt kalora_trim_aoi21 A1 A2 B Y VDDA VSS
xp_a1 mid A1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_a2 mid A2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_b Y B mid VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_a1 Y A1 stack VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_a2 stack A2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b Y B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends kalora_trim_aoi21

* Y = not ((A1 + A2) B)
.subckt kalora_trim_oai21 A1 A2 B Y VDDA VSS
xp_a1 stack A1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_a2 Y A2 stack VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xp_b Y B VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
xn_a1 Y A1 mid VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_a2 Y A2 mid VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b mid B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends kalora_trim_oai21

* three bits to a seven-level thermometer, T<m> high when the value exceeds m
* T3 is B2 itself and is taken from the pin
.subckt kalora_trim_thermometer B0 B1 B2 T0 T1 T2 T4 T5 T6
+ T0N T1N T2N T3N T4N T5N T6N VDDA VSS
xg0 B0 B1 B2 T0N VDDA VSS kalora_trim_nor3
xg1 B1 B2 T1N VDDA VSS kalora_trim_nor2
xg2 B1 B0 B2 T2N VDDA VSS kalora_trim_aoi21
xg3 B2 T3N VDDA VSS kalora_trim_inv
xg4 B1 B0 B2 T4N VDDA VSS kalora_trim_oai21
xg5 B1 B2 T5N VDDA VSS kalora_trim_nand2
xg6 B0 B1 B2 T6N VDDA VSS kalora_trim_nand3
xi0 T0N T0 VDDA VSS kalora_trim_inv
xi1 T1N T1 VDDA VSS kalora_trim_inv
xi2 T2N T2 VDDA VSS kalora_trim_inv
xi4 T4N T4 VDDA VSS kalora_trim_inv
xi5 T5N T5 VDDA VSS kalora_trim_inv
xi6 T6N T6 VDDA VSS kalora_trim_inv
.ends kalora_trim_thermometer

* one trim unit with its gate switches
* SET high puts the A gate (non-inverting side) on TRIM_HI and the B gate on
* TRIM_LO. Both taps sit near 0.25 V, so plain nMOS pass devices are enough.
.subckt kalora_trim_unit SET SETN TRIM_LO TRIM_HI DA DB VBP VCP VDDA VSS
xn_a_hi GA SET TRIM_HI VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_a_lo GA SETN TRIM_LO VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b_lo GB SET TRIM_LO VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xn_b_hi GB SETN TRIM_HI VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xpair GA GB DA DB VBP VCP VDDA kalora_trim_pair
.ends kalora_trim_unit

.subckt kalora_buffer INP INN OUT TRIM_LO TRIM_HI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ VBP VCP VBN VCN VDDA VSS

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

* trim decode
* Code n sets units 0 to n-1, so every step flips one unit and moves by that
* unit's mismatch alone. Unit 8 i + j sits in row i and column j and is set
* when its row is below TRIM[5:3], or when its row equals TRIM[5:3] and its
* column is below TRIM[2:0].
xrow_code TRIM3 TRIM4 TRIM5 set0 set1 set2 set4 set5 set6
+ set0_n set1_n set2_n set3_n set4_n set5_n set6_n VDDA VSS kalora_trim_thermometer
xcol_code TRIM0 TRIM1 TRIM2 col0 col1 col2 col4 col5 col6
+ col0_n col1_n col2_n col3_n col4_n col5_n col6_n VDDA VSS kalora_trim_thermometer

* unit decode
* A unit is set by its own row, or by the row below together with its column.
* Row 0 has no row below and row 7 is never set by itself, so they take a NOR
* and a NAND. Column 7 is set only with its whole row and needs no gate.
xd00 set0 col0 unit00_n VDDA VSS kalora_trim_nor2
xi00 unit00_n unit00 VDDA VSS kalora_trim_inv
xd01 set0 col1 unit01_n VDDA VSS kalora_trim_nor2
xi01 unit01_n unit01 VDDA VSS kalora_trim_inv
xd02 set0 col2 unit02_n VDDA VSS kalora_trim_nor2
xi02 unit02_n unit02 VDDA VSS kalora_trim_inv
xd03 set0 TRIM2 unit03_n VDDA VSS kalora_trim_nor2
xi03 unit03_n unit03 VDDA VSS kalora_trim_inv
xd04 set0 col4 unit04_n VDDA VSS kalora_trim_nor2
xi04 unit04_n unit04 VDDA VSS kalora_trim_inv
xd05 set0 col5 unit05_n VDDA VSS kalora_trim_nor2
xi05 unit05_n unit05 VDDA VSS kalora_trim_inv
xd06 set0 col6 unit06_n VDDA VSS kalora_trim_nor2
xi06 unit06_n unit06 VDDA VSS kalora_trim_inv

xd08 set0 col0 set1 unit08_n VDDA VSS kalora_trim_aoi21
xi08 unit08_n unit08 VDDA VSS kalora_trim_inv
xd09 set0 col1 set1 unit09_n VDDA VSS kalora_trim_aoi21
xi09 unit09_n unit09 VDDA VSS kalora_trim_inv
xd10 set0 col2 set1 unit10_n VDDA VSS kalora_trim_aoi21
xi10 unit10_n unit10 VDDA VSS kalora_trim_inv
xd11 set0 TRIM2 set1 unit11_n VDDA VSS kalora_trim_aoi21
xi11 unit11_n unit11 VDDA VSS kalora_trim_inv
xd12 set0 col4 set1 unit12_n VDDA VSS kalora_trim_aoi21
xi12 unit12_n unit12 VDDA VSS kalora_trim_inv
xd13 set0 col5 set1 unit13_n VDDA VSS kalora_trim_aoi21
xi13 unit13_n unit13 VDDA VSS kalora_trim_inv
xd14 set0 col6 set1 unit14_n VDDA VSS kalora_trim_aoi21
xi14 unit14_n unit14 VDDA VSS kalora_trim_inv

xd16 set1 col0 set2 unit16_n VDDA VSS kalora_trim_aoi21
xi16 unit16_n unit16 VDDA VSS kalora_trim_inv
xd17 set1 col1 set2 unit17_n VDDA VSS kalora_trim_aoi21
xi17 unit17_n unit17 VDDA VSS kalora_trim_inv
xd18 set1 col2 set2 unit18_n VDDA VSS kalora_trim_aoi21
xi18 unit18_n unit18 VDDA VSS kalora_trim_inv
xd19 set1 TRIM2 set2 unit19_n VDDA VSS kalora_trim_aoi21
xi19 unit19_n unit19 VDDA VSS kalora_trim_inv
xd20 set1 col4 set2 unit20_n VDDA VSS kalora_trim_aoi21
xi20 unit20_n unit20 VDDA VSS kalora_trim_inv
xd21 set1 col5 set2 unit21_n VDDA VSS kalora_trim_aoi21
xi21 unit21_n unit21 VDDA VSS kalora_trim_inv
xd22 set1 col6 set2 unit22_n VDDA VSS kalora_trim_aoi21
xi22 unit22_n unit22 VDDA VSS kalora_trim_inv

xd24 set2 col0 TRIM5 unit24_n VDDA VSS kalora_trim_aoi21
xi24 unit24_n unit24 VDDA VSS kalora_trim_inv
xd25 set2 col1 TRIM5 unit25_n VDDA VSS kalora_trim_aoi21
xi25 unit25_n unit25 VDDA VSS kalora_trim_inv
xd26 set2 col2 TRIM5 unit26_n VDDA VSS kalora_trim_aoi21
xi26 unit26_n unit26 VDDA VSS kalora_trim_inv
xd27 set2 TRIM2 TRIM5 unit27_n VDDA VSS kalora_trim_aoi21
xi27 unit27_n unit27 VDDA VSS kalora_trim_inv
xd28 set2 col4 TRIM5 unit28_n VDDA VSS kalora_trim_aoi21
xi28 unit28_n unit28 VDDA VSS kalora_trim_inv
xd29 set2 col5 TRIM5 unit29_n VDDA VSS kalora_trim_aoi21
xi29 unit29_n unit29 VDDA VSS kalora_trim_inv
xd30 set2 col6 TRIM5 unit30_n VDDA VSS kalora_trim_aoi21
xi30 unit30_n unit30 VDDA VSS kalora_trim_inv

xd32 TRIM5 col0 set4 unit32_n VDDA VSS kalora_trim_aoi21
xi32 unit32_n unit32 VDDA VSS kalora_trim_inv
xd33 TRIM5 col1 set4 unit33_n VDDA VSS kalora_trim_aoi21
xi33 unit33_n unit33 VDDA VSS kalora_trim_inv
xd34 TRIM5 col2 set4 unit34_n VDDA VSS kalora_trim_aoi21
xi34 unit34_n unit34 VDDA VSS kalora_trim_inv
xd35 TRIM5 TRIM2 set4 unit35_n VDDA VSS kalora_trim_aoi21
xi35 unit35_n unit35 VDDA VSS kalora_trim_inv
xd36 TRIM5 col4 set4 unit36_n VDDA VSS kalora_trim_aoi21
xi36 unit36_n unit36 VDDA VSS kalora_trim_inv
xd37 TRIM5 col5 set4 unit37_n VDDA VSS kalora_trim_aoi21
xi37 unit37_n unit37 VDDA VSS kalora_trim_inv
xd38 TRIM5 col6 set4 unit38_n VDDA VSS kalora_trim_aoi21
xi38 unit38_n unit38 VDDA VSS kalora_trim_inv

xd40 set4 col0 set5 unit40_n VDDA VSS kalora_trim_aoi21
xi40 unit40_n unit40 VDDA VSS kalora_trim_inv
xd41 set4 col1 set5 unit41_n VDDA VSS kalora_trim_aoi21
xi41 unit41_n unit41 VDDA VSS kalora_trim_inv
xd42 set4 col2 set5 unit42_n VDDA VSS kalora_trim_aoi21
xi42 unit42_n unit42 VDDA VSS kalora_trim_inv
xd43 set4 TRIM2 set5 unit43_n VDDA VSS kalora_trim_aoi21
xi43 unit43_n unit43 VDDA VSS kalora_trim_inv
xd44 set4 col4 set5 unit44_n VDDA VSS kalora_trim_aoi21
xi44 unit44_n unit44 VDDA VSS kalora_trim_inv
xd45 set4 col5 set5 unit45_n VDDA VSS kalora_trim_aoi21
xi45 unit45_n unit45 VDDA VSS kalora_trim_inv
xd46 set4 col6 set5 unit46_n VDDA VSS kalora_trim_aoi21
xi46 unit46_n unit46 VDDA VSS kalora_trim_inv

xd48 set5 col0 set6 unit48_n VDDA VSS kalora_trim_aoi21
xi48 unit48_n unit48 VDDA VSS kalora_trim_inv
xd49 set5 col1 set6 unit49_n VDDA VSS kalora_trim_aoi21
xi49 unit49_n unit49 VDDA VSS kalora_trim_inv
xd50 set5 col2 set6 unit50_n VDDA VSS kalora_trim_aoi21
xi50 unit50_n unit50 VDDA VSS kalora_trim_inv
xd51 set5 TRIM2 set6 unit51_n VDDA VSS kalora_trim_aoi21
xi51 unit51_n unit51 VDDA VSS kalora_trim_inv
xd52 set5 col4 set6 unit52_n VDDA VSS kalora_trim_aoi21
xi52 unit52_n unit52 VDDA VSS kalora_trim_inv
xd53 set5 col5 set6 unit53_n VDDA VSS kalora_trim_aoi21
xi53 unit53_n unit53 VDDA VSS kalora_trim_inv
xd54 set5 col6 set6 unit54_n VDDA VSS kalora_trim_aoi21
xi54 unit54_n unit54 VDDA VSS kalora_trim_inv

xd56 set6 col0 unit56_n VDDA VSS kalora_trim_nand2
xi56 unit56_n unit56 VDDA VSS kalora_trim_inv
xd57 set6 col1 unit57_n VDDA VSS kalora_trim_nand2
xi57 unit57_n unit57 VDDA VSS kalora_trim_inv
xd58 set6 col2 unit58_n VDDA VSS kalora_trim_nand2
xi58 unit58_n unit58 VDDA VSS kalora_trim_inv
xd59 set6 TRIM2 unit59_n VDDA VSS kalora_trim_nand2
xi59 unit59_n unit59 VDDA VSS kalora_trim_inv
xd60 set6 col4 unit60_n VDDA VSS kalora_trim_nand2
xi60 unit60_n unit60 VDDA VSS kalora_trim_inv
xd61 set6 col5 unit61_n VDDA VSS kalora_trim_nand2
xi61 unit61_n unit61 VDDA VSS kalora_trim_inv
xd62 set6 col6 unit62_n VDDA VSS kalora_trim_nand2
xi62 unit62_n unit62 VDDA VSS kalora_trim_inv

* trim units, eight rows of eight less the last
xt00 unit00 unit00_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt01 unit01 unit01_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt02 unit02 unit02_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt03 unit03 unit03_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt04 unit04 unit04_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt05 unit05 unit05_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt06 unit06 unit06_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt07 set0 set0_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit

xt08 unit08 unit08_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt09 unit09 unit09_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt10 unit10 unit10_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt11 unit11 unit11_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt12 unit12 unit12_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt13 unit13 unit13_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt14 unit14 unit14_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt15 set1 set1_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit

xt16 unit16 unit16_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt17 unit17 unit17_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt18 unit18 unit18_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt19 unit19 unit19_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt20 unit20 unit20_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt21 unit21 unit21_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt22 unit22 unit22_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt23 set2 set2_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit

xt24 unit24 unit24_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt25 unit25 unit25_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt26 unit26 unit26_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt27 unit27 unit27_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt28 unit28 unit28_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt29 unit29 unit29_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt30 unit30 unit30_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt31 TRIM5 set3_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit

xt32 unit32 unit32_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt33 unit33 unit33_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt34 unit34 unit34_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt35 unit35 unit35_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt36 unit36 unit36_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt37 unit37 unit37_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt38 unit38 unit38_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt39 set4 set4_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit

xt40 unit40 unit40_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt41 unit41 unit41_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt42 unit42 unit42_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt43 unit43 unit43_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt44 unit44 unit44_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt45 unit45 unit45_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt46 unit46 unit46_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt47 set5 set5_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit

xt48 unit48 unit48_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt49 unit49 unit49_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt50 unit50 unit50_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt51 unit51 unit51_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt52 unit52 unit52_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt53 unit53 unit53_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt54 unit54 unit54_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt55 set6 set6_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit

xt56 unit56 unit56_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt57 unit57 unit57_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt58 unit58 unit58_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt59 unit59 unit59_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt60 unit60 unit60_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt61 unit61 unit61_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
xt62 unit62 unit62_n TRIM_LO TRIM_HI fold_b fold_a VBP VCP VDDA VSS kalora_trim_unit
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
