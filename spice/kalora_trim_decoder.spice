* Kalora trim decoder, TRIM bits to 63 thermometer lines and the unit gate switches

* Every gate is static CMOS on VDDA and carries no DC current, so the devices are the
* thick-oxide minimum.

.subckt kalora_trim_inverter IN OUT VDDA VSS
xp OUT IN VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn OUT IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends kalora_trim_inverter

* LINE = not (A and (B or C)), LINE_N its complement
.subckt kalora_trim_line A B C LINE LINE_N VDDA VSS
xp_a LINE A VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp_b pull_up B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp_c LINE C pull_up VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn_a LINE A pull_down VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn_b pull_down B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn_c pull_down C VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xinv LINE LINE_N VDDA VSS kalora_trim_inverter
.ends kalora_trim_line

* LINE = not (A and C), for the bottom row, where the row below is always full
.subckt kalora_trim_line_bottom A C LINE LINE_N VDDA VSS
xp_a LINE A VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp_c LINE C VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn_a LINE A pull_down VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn_c pull_down C VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xinv LINE LINE_N VDDA VSS kalora_trim_inverter
.ends kalora_trim_line_bottom

* LINE = not (B or C), for the top row, where the row above is never full
.subckt kalora_trim_line_top B C LINE LINE_N VDDA VSS
xp_b pull_up B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp_c LINE C pull_up VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn_b LINE B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn_c LINE C VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xinv LINE LINE_N VDDA VSS kalora_trim_inverter
.ends kalora_trim_line_top

* 3-bit thermometer, complement outputs, T<n>_N low when B2 B1 B0 is n or more
.subckt kalora_trim_predecoder B0 B1 B2 T1_N T2_N T3_N T4_N T5_N T6_N T7_N VDDA VSS

* B0 or B1 or B2
xp1_0 stack1_0 B0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp1_1 stack1_1 B1 stack1_0 VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp1_2 T1_N B2 stack1_1 VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn1_0 T1_N B0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn1_1 T1_N B1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn1_2 T1_N B2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* B1 or B2
xp2_1 stack2_1 B1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp2_2 T2_N B2 stack2_1 VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn2_1 T2_N B1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn2_2 T2_N B2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* B2 or (B1 and B0)
xp3_2 stack3_p B2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp3_1 T3_N B1 stack3_p VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp3_0 T3_N B0 stack3_p VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn3_2 T3_N B2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn3_1 T3_N B1 stack3_n VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn3_0 stack3_n B0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* B2
xinv4 B2 T4_N VDDA VSS kalora_trim_inverter

* B2 and (B1 or B0)
xp5_2 T5_N B2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp5_1 stack5_p B1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp5_0 T5_N B0 stack5_p VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn5_2 T5_N B2 stack5_n VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn5_1 stack5_n B1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn5_0 stack5_n B0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* B2 and B1
xp6_2 T6_N B2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp6_1 T6_N B1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn6_2 T6_N B2 stack6 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn6_1 stack6 B1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* B2 and B1 and B0
xp7_2 T7_N B2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp7_1 T7_N B1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xp7_0 T7_N B0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xn7_2 T7_N B2 stack7_1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn7_1 stack7_1 B1 stack7_0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn7_0 stack7_0 B0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends kalora_trim_predecoder

* gate switches of one unit pair
* A high LINE puts GA (non-inverting side) on TRIM_HI and GB on TRIM_LO. Both taps sit
* near 0.25 V, so single nMOS pass devices are enough.
.subckt kalora_trim_select LINE LINE_N GA GB TRIM_LO TRIM_HI VSS
xn_a_hi GA LINE TRIM_HI VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn_a_lo GA LINE_N TRIM_LO VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn_b_lo GB LINE TRIM_LO VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xn_b_hi GB LINE_N TRIM_HI VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends kalora_trim_select

.subckt kalora_trim_decoder BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8
+ GA9 GA10 GA11 GA12 GA13 GA14 GA15 GA16 GA17 GA18 GA19 GA20 GA21 GA22 GA23 GA24 GA25 GA26
+ GA27 GA28 GA29 GA30 GA31 GA32 GA33 GA34 GA35 GA36 GA37 GA38 GA39 GA40 GA41 GA42 GA43 GA44
+ GA45 GA46 GA47 GA48 GA49 GA50 GA51 GA52 GA53 GA54 GA55 GA56 GA57 GA58 GA59 GA60 GA61 GA62
+ GA63 GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 GB17 GB18 GB19
+ GB20 GB21 GB22 GB23 GB24 GB25 GB26 GB27 GB28 GB29 GB30 GB31 GB32 GB33 GB34 GB35 GB36 GB37
+ GB38 GB39 GB40 GB41 GB42 GB43 GB44 GB45 GB46 GB47 GB48 GB49 GB50 GB51 GB52 GB53 GB54 GB55
+ GB56 GB57 GB58 GB59 GB60 GB61 GB62 GB63 TRIM_LO TRIM_HI VDDA VSS

* predecoders
* The high group's outputs are lines 8, 16 to 56 themselves, so they get true outputs too.
xlow BIT0 BIT1 BIT2 low1_n low2_n low3_n low4_n low5_n low6_n low7_n VDDA VSS
+ kalora_trim_predecoder
xhigh BIT3 BIT4 BIT5 line8_n line16_n line24_n line32_n line40_n line48_n line56_n VDDA VSS
+ kalora_trim_predecoder
xinv8 line8_n line8 VDDA VSS kalora_trim_inverter
xinv16 line16_n line16 VDDA VSS kalora_trim_inverter
xinv24 line24_n line24 VDDA VSS kalora_trim_inverter
xinv32 line32_n line32 VDDA VSS kalora_trim_inverter
xinv40 line40_n line40 VDDA VSS kalora_trim_inverter
xinv48 line48_n line48 VDDA VSS kalora_trim_inverter
xinv56 line56_n line56 VDDA VSS kalora_trim_inverter

* Line 8a+b (b from 1 to 7) is high when line 8a+8 is high, or when line 8a is high and
* the low group is b or more.

* lines 1 to 7
xline1 line8_n low1_n line1 line1_n VDDA VSS kalora_trim_line_bottom
xline2 line8_n low2_n line2 line2_n VDDA VSS kalora_trim_line_bottom
xline3 line8_n low3_n line3 line3_n VDDA VSS kalora_trim_line_bottom
xline4 line8_n low4_n line4 line4_n VDDA VSS kalora_trim_line_bottom
xline5 line8_n low5_n line5 line5_n VDDA VSS kalora_trim_line_bottom
xline6 line8_n low6_n line6 line6_n VDDA VSS kalora_trim_line_bottom
xline7 line8_n low7_n line7 line7_n VDDA VSS kalora_trim_line_bottom

* lines 9 to 15
xline9 line16_n line8_n low1_n line9 line9_n VDDA VSS kalora_trim_line
xline10 line16_n line8_n low2_n line10 line10_n VDDA VSS kalora_trim_line
xline11 line16_n line8_n low3_n line11 line11_n VDDA VSS kalora_trim_line
xline12 line16_n line8_n low4_n line12 line12_n VDDA VSS kalora_trim_line
xline13 line16_n line8_n low5_n line13 line13_n VDDA VSS kalora_trim_line
xline14 line16_n line8_n low6_n line14 line14_n VDDA VSS kalora_trim_line
xline15 line16_n line8_n low7_n line15 line15_n VDDA VSS kalora_trim_line

* lines 17 to 23
xline17 line24_n line16_n low1_n line17 line17_n VDDA VSS kalora_trim_line
xline18 line24_n line16_n low2_n line18 line18_n VDDA VSS kalora_trim_line
xline19 line24_n line16_n low3_n line19 line19_n VDDA VSS kalora_trim_line
xline20 line24_n line16_n low4_n line20 line20_n VDDA VSS kalora_trim_line
xline21 line24_n line16_n low5_n line21 line21_n VDDA VSS kalora_trim_line
xline22 line24_n line16_n low6_n line22 line22_n VDDA VSS kalora_trim_line
xline23 line24_n line16_n low7_n line23 line23_n VDDA VSS kalora_trim_line

* lines 25 to 31
xline25 line32_n line24_n low1_n line25 line25_n VDDA VSS kalora_trim_line
xline26 line32_n line24_n low2_n line26 line26_n VDDA VSS kalora_trim_line
xline27 line32_n line24_n low3_n line27 line27_n VDDA VSS kalora_trim_line
xline28 line32_n line24_n low4_n line28 line28_n VDDA VSS kalora_trim_line
xline29 line32_n line24_n low5_n line29 line29_n VDDA VSS kalora_trim_line
xline30 line32_n line24_n low6_n line30 line30_n VDDA VSS kalora_trim_line
xline31 line32_n line24_n low7_n line31 line31_n VDDA VSS kalora_trim_line

* lines 33 to 39
xline33 line40_n line32_n low1_n line33 line33_n VDDA VSS kalora_trim_line
xline34 line40_n line32_n low2_n line34 line34_n VDDA VSS kalora_trim_line
xline35 line40_n line32_n low3_n line35 line35_n VDDA VSS kalora_trim_line
xline36 line40_n line32_n low4_n line36 line36_n VDDA VSS kalora_trim_line
xline37 line40_n line32_n low5_n line37 line37_n VDDA VSS kalora_trim_line
xline38 line40_n line32_n low6_n line38 line38_n VDDA VSS kalora_trim_line
xline39 line40_n line32_n low7_n line39 line39_n VDDA VSS kalora_trim_line

* lines 41 to 47
xline41 line48_n line40_n low1_n line41 line41_n VDDA VSS kalora_trim_line
xline42 line48_n line40_n low2_n line42 line42_n VDDA VSS kalora_trim_line
xline43 line48_n line40_n low3_n line43 line43_n VDDA VSS kalora_trim_line
xline44 line48_n line40_n low4_n line44 line44_n VDDA VSS kalora_trim_line
xline45 line48_n line40_n low5_n line45 line45_n VDDA VSS kalora_trim_line
xline46 line48_n line40_n low6_n line46 line46_n VDDA VSS kalora_trim_line
xline47 line48_n line40_n low7_n line47 line47_n VDDA VSS kalora_trim_line

* lines 49 to 55
xline49 line56_n line48_n low1_n line49 line49_n VDDA VSS kalora_trim_line
xline50 line56_n line48_n low2_n line50 line50_n VDDA VSS kalora_trim_line
xline51 line56_n line48_n low3_n line51 line51_n VDDA VSS kalora_trim_line
xline52 line56_n line48_n low4_n line52 line52_n VDDA VSS kalora_trim_line
xline53 line56_n line48_n low5_n line53 line53_n VDDA VSS kalora_trim_line
xline54 line56_n line48_n low6_n line54 line54_n VDDA VSS kalora_trim_line
xline55 line56_n line48_n low7_n line55 line55_n VDDA VSS kalora_trim_line

* lines 57 to 63
xline57 line56_n low1_n line57 line57_n VDDA VSS kalora_trim_line_top
xline58 line56_n low2_n line58 line58_n VDDA VSS kalora_trim_line_top
xline59 line56_n low3_n line59 line59_n VDDA VSS kalora_trim_line_top
xline60 line56_n low4_n line60 line60_n VDDA VSS kalora_trim_line_top
xline61 line56_n low5_n line61 line61_n VDDA VSS kalora_trim_line_top
xline62 line56_n low6_n line62 line62_n VDDA VSS kalora_trim_line_top
xline63 line56_n low7_n line63 line63_n VDDA VSS kalora_trim_line_top

* unit gate switches
xselect1 line1 line1_n GA1 GB1 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect2 line2 line2_n GA2 GB2 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect3 line3 line3_n GA3 GB3 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect4 line4 line4_n GA4 GB4 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect5 line5 line5_n GA5 GB5 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect6 line6 line6_n GA6 GB6 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect7 line7 line7_n GA7 GB7 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect8 line8 line8_n GA8 GB8 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect9 line9 line9_n GA9 GB9 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect10 line10 line10_n GA10 GB10 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect11 line11 line11_n GA11 GB11 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect12 line12 line12_n GA12 GB12 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect13 line13 line13_n GA13 GB13 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect14 line14 line14_n GA14 GB14 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect15 line15 line15_n GA15 GB15 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect16 line16 line16_n GA16 GB16 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect17 line17 line17_n GA17 GB17 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect18 line18 line18_n GA18 GB18 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect19 line19 line19_n GA19 GB19 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect20 line20 line20_n GA20 GB20 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect21 line21 line21_n GA21 GB21 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect22 line22 line22_n GA22 GB22 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect23 line23 line23_n GA23 GB23 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect24 line24 line24_n GA24 GB24 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect25 line25 line25_n GA25 GB25 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect26 line26 line26_n GA26 GB26 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect27 line27 line27_n GA27 GB27 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect28 line28 line28_n GA28 GB28 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect29 line29 line29_n GA29 GB29 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect30 line30 line30_n GA30 GB30 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect31 line31 line31_n GA31 GB31 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect32 line32 line32_n GA32 GB32 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect33 line33 line33_n GA33 GB33 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect34 line34 line34_n GA34 GB34 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect35 line35 line35_n GA35 GB35 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect36 line36 line36_n GA36 GB36 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect37 line37 line37_n GA37 GB37 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect38 line38 line38_n GA38 GB38 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect39 line39 line39_n GA39 GB39 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect40 line40 line40_n GA40 GB40 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect41 line41 line41_n GA41 GB41 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect42 line42 line42_n GA42 GB42 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect43 line43 line43_n GA43 GB43 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect44 line44 line44_n GA44 GB44 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect45 line45 line45_n GA45 GB45 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect46 line46 line46_n GA46 GB46 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect47 line47 line47_n GA47 GB47 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect48 line48 line48_n GA48 GB48 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect49 line49 line49_n GA49 GB49 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect50 line50 line50_n GA50 GB50 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect51 line51 line51_n GA51 GB51 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect52 line52 line52_n GA52 GB52 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect53 line53 line53_n GA53 GB53 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect54 line54 line54_n GA54 GB54 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect55 line55 line55_n GA55 GB55 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect56 line56 line56_n GA56 GB56 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect57 line57 line57_n GA57 GB57 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect58 line58 line58_n GA58 GB58 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect59 line59 line59_n GA59 GB59 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect60 line60 line60_n GA60 GB60 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect61 line61 line61_n GA61 GB61 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect62 line62 line62_n GA62 GB62 TRIM_LO TRIM_HI VSS kalora_trim_select
xselect63 line63 line63_n GA63 GB63 TRIM_LO TRIM_HI VSS kalora_trim_select
.ends kalora_trim_decoder
