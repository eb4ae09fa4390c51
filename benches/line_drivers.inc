* Row and column line drivers through 1 kOhm, set for code 512 (row 16 and column 0 high)
* A bench selects another code by altering the sources.
vrow0 row0_drive 0 0
rrow0 row0_drive row0 1k
vrow1 row1_drive 0 0
rrow1 row1_drive row1 1k
vrow2 row2_drive 0 0
rrow2 row2_drive row2 1k
vrow3 row3_drive 0 0
rrow3 row3_drive row3 1k
vrow4 row4_drive 0 0
rrow4 row4_drive row4 1k
vrow5 row5_drive 0 0
rrow5 row5_drive row5 1k
vrow6 row6_drive 0 0
rrow6 row6_drive row6 1k
vrow7 row7_drive 0 0
rrow7 row7_drive row7 1k
vrow8 row8_drive 0 0
rrow8 row8_drive row8 1k
vrow9 row9_drive 0 0
rrow9 row9_drive row9 1k
vrow10 row10_drive 0 0
rrow10 row10_drive row10 1k
vrow11 row11_drive 0 0
rrow11 row11_drive row11 1k
vrow12 row12_drive 0 0
rrow12 row12_drive row12 1k
vrow13 row13_drive 0 0
rrow13 row13_drive row13 1k
vrow14 row14_drive 0 0
rrow14 row14_drive row14 1k
vrow15 row15_drive 0 0
rrow15 row15_drive row15 1k
vrow16 row16_drive 0 {vdd}
rrow16 row16_drive row16 1k
vrow17 row17_drive 0 0
rrow17 row17_drive row17 1k
vrow18 row18_drive 0 0
rrow18 row18_drive row18 1k
vrow19 row19_drive 0 0
rrow19 row19_drive row19 1k
vrow20 row20_drive 0 0
rrow20 row20_drive row20 1k
vrow21 row21_drive 0 0
rrow21 row21_drive row21 1k
vrow22 row22_drive 0 0
rrow22 row22_drive row22 1k
vrow23 row23_drive 0 0
rrow23 row23_drive row23 1k
vrow24 row24_drive 0 0
rrow24 row24_drive row24 1k
vrow25 row25_drive 0 0
rrow25 row25_drive row25 1k
vrow26 row26_drive 0 0
rrow26 row26_drive row26 1k
vrow27 row27_drive 0 0
rrow27 row27_drive row27 1k
vrow28 row28_drive 0 0
rrow28 row28_drive row28 1k
vrow29 row29_drive 0 0
rrow29 row29_drive row29 1k
vrow30 row30_drive 0 0
rrow30 row30_drive row30 1k
vrow31 row31_drive 0 0
rrow31 row31_drive row31 1k
vcol0 col0_drive 0 {vdd}
rcol0 col0_drive col0 1k
vcol1 col1_drive 0 0
rcol1 col1_drive col1 1k
vcol2 col2_drive 0 0
rcol2 col2_drive col2 1k
vcol3 col3_drive 0 0
rcol3 col3_drive col3 1k
vcol4 col4_drive 0 0
rcol4 col4_drive col4 1k
vcol5 col5_drive 0 0
rcol5 col5_drive col5 1k
vcol6 col6_drive 0 0
rcol6 col6_drive col6 1k
vcol7 col7_drive 0 0
rcol7 col7_drive col7 1k
vcol8 col8_drive 0 0
rcol8 col8_drive col8 1k
vcol9 col9_drive 0 0
rcol9 col9_drive col9 1k
vcol10 col10_drive 0 0
rcol10 col10_drive col10 1k
vcol11 col11_drive 0 0
rcol11 col11_drive col11 1k
vcol12 col12_drive 0 0
rcol12 col12_drive col12 1k
vcol13 col13_drive 0 0
rcol13 col13_drive col13 1k
vcol14 col14_drive 0 0
rcol14 col14_drive col14 1k
vcol15 col15_drive 0 0
rcol15 col15_drive col15 1k
vcol16 col16_drive 0 0
rcol16 col16_drive col16 1k
vcol17 col17_drive 0 0
rcol17 col17_drive col17 1k
vcol18 col18_drive 0 0
rcol18 col18_drive col18 1k
vcol19 col19_drive 0 0
rcol19 col19_drive col19 1k
vcol20 col20_drive 0 0
rcol20 col20_drive col20 1k
vcol21 col21_drive 0 0
rcol21 col21_drive col21 1k
vcol22 col22_drive 0 0
rcol22 col22_drive col22 1k
vcol23 col23_drive 0 0
rcol23 col23_drive col23 1k
vcol24 col24_drive 0 0
rcol24 col24_drive col24 1k
vcol25 col25_drive 0 0
rcol25 col25_drive col25 1k
vcol26 col26_drive 0 0
rcol26 col26_drive col26 1k
vcol27 col27_drive 0 0
rcol27 col27_drive col27 1k
vcol28 col28_drive 0 0
rcol28 col28_drive col28 1k
vcol29 col29_drive 0 0
rcol29 col29_drive col29 1k
vcol30 col30_drive 0 0
rcol30 col30_drive col30 1k
vcol31 col31_drive 0 0
rcol31 col31_drive col31 1k
