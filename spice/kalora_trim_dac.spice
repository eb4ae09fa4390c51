* Kalora offset trim DAC: 63 poly units from TRIM_LO to TRIM_HI and a binary pass tree

* The string and the tree are nested. A segment of 2^n taps is two segments of 2^(n-1)
* taps joined by one unit, with a 2:1 pass at the top that its bit n-1 switches, so
* tap k reaches TRIM_SEL for trim code k.

* 2:1 pass, A while the bit is low, B while it is high
* The taps sit at 0.25 to 0.282 V and the gates at 0 or VDDA, and the path carries no
* current, so small long devices serve and leak least.
.subckt kalora_trim_pass A B OUT S SN VSS
xn_a OUT SN A VSS sg13_hv_nmos w=0.5u l=1u ng=1
xn_b OUT S B VSS sg13_hv_nmos w=0.5u l=1u ng=1
.ends kalora_trim_pass

* one string unit
* 0.5 by 120 um of rppd, 61.8 kOhm, 3.9 MOhm over 63 units. Across string units 0 to
* 31 (5 kOhm) that moves tap 32 by 0.04 LSB. 60 um2 a unit keeps the largest of 630
* steps near 1 % over nominal.
.subckt kalora_trim_unit A B VSS
xr A B VSS rppd w=0.5u l=120u
.ends kalora_trim_unit

.subckt kalora_trim_seg1 LO HI OUT S0 S0N VSS
xunit LO HI VSS kalora_trim_unit
xpass LO HI OUT S0 S0N VSS kalora_trim_pass
.ends kalora_trim_seg1

.subckt kalora_trim_seg2 LO HI OUT S0 S0N S1 S1N VSS
xlow LO low_top low_out S0 S0N VSS kalora_trim_seg1
xunit low_top high_bottom VSS kalora_trim_unit
xhigh high_bottom HI high_out S0 S0N VSS kalora_trim_seg1
xpass low_out high_out OUT S1 S1N VSS kalora_trim_pass
.ends kalora_trim_seg2

.subckt kalora_trim_seg3 LO HI OUT S0 S0N S1 S1N S2 S2N VSS
xlow LO low_top low_out S0 S0N S1 S1N VSS kalora_trim_seg2
xunit low_top high_bottom VSS kalora_trim_unit
xhigh high_bottom HI high_out S0 S0N S1 S1N VSS kalora_trim_seg2
xpass low_out high_out OUT S2 S2N VSS kalora_trim_pass
.ends kalora_trim_seg3

.subckt kalora_trim_seg4 LO HI OUT S0 S0N S1 S1N S2 S2N S3 S3N VSS
xlow LO low_top low_out S0 S0N S1 S1N S2 S2N VSS kalora_trim_seg3
xunit low_top high_bottom VSS kalora_trim_unit
xhigh high_bottom HI high_out S0 S0N S1 S1N S2 S2N VSS kalora_trim_seg3
xpass low_out high_out OUT S3 S3N VSS kalora_trim_pass
.ends kalora_trim_seg4

.subckt kalora_trim_seg5 LO HI OUT S0 S0N S1 S1N S2 S2N S3 S3N S4 S4N VSS
xlow LO low_top low_out S0 S0N S1 S1N S2 S2N S3 S3N VSS kalora_trim_seg4
xunit low_top high_bottom VSS kalora_trim_unit
xhigh high_bottom HI high_out S0 S0N S1 S1N S2 S2N S3 S3N VSS kalora_trim_seg4
xpass low_out high_out OUT S4 S4N VSS kalora_trim_pass
.ends kalora_trim_seg5

.subckt kalora_trim_dac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM_LO TRIM_HI TRIM_SEL TRIM_MID VBP
+ VCP VDDA VSS

* trim pins to VDDA
xlift0 TRIM0 s0 s0n VBP VDDA VSS kalora_trim_shifter
xlift1 TRIM1 s1 s1n VBP VDDA VSS kalora_trim_shifter
xlift2 TRIM2 s2 s2n VBP VDDA VSS kalora_trim_shifter
xlift3 TRIM3 s3 s3n VBP VDDA VSS kalora_trim_shifter
xlift4 TRIM4 s4 s4n VBP VDDA VSS kalora_trim_shifter
xlift5 TRIM5 s5 s5n VBP VDDA VSS kalora_trim_shifter

* taps 0 to 31 and 32 to 63, unit 32 split about TRIM_MID
* The halves are 0.14 um short of 60 um, because each carries two 70 Ohm heads.
xlow TRIM_LO tap31 sel_low s0 s0n s1 s1n s2 s2n s3 s3n s4 s4n VSS kalora_trim_seg5
xmid_low tap31 TRIM_MID VSS rppd w=0.5u l=59.86u
xmid_high TRIM_MID tap32 VSS rppd w=0.5u l=59.86u
xhigh tap32 TRIM_HI sel_high s0 s0n s1 s1n s2 s2n s3 s3n s4 s4n VSS kalora_trim_seg5
xpass sel_low sel_high TRIM_SEL s5 s5n VSS kalora_trim_pass

* output filter
* TRIM_SEL and TRIM_MID each see up to about 1 MOhm. The auxiliary pair's gate-drain
* overlap would store the fold nodes' swing during a slew on them, and 10 pF across
* the two cuts that kick tenfold.
xc_filter TRIM_SEL TRIM_MID cap_cmim w=82u l=82u

* estimated wire loads
cw_sel TRIM_SEL VSS 20f
cw_mid TRIM_MID VSS 20f
.ends kalora_trim_dac
