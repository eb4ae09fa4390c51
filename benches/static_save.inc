* nodes that the static code check reads
save v(vout) v(vdda) v(xdac.row0) v(xdac.row1) v(xdac.row2) v(xdac.row3) v(xdac.row4) v(xdac.row5) v(xdac.row6) v(xdac.row7) v(xdac.row8) v(xdac.row9) v(xdac.row10) v(xdac.row11) v(xdac.row12) v(xdac.row13) v(xdac.row14) v(xdac.row15) v(xdac.row16) v(xdac.row17) v(xdac.row18) v(xdac.row19) v(xdac.row20) v(xdac.row21) v(xdac.row22) v(xdac.row23) v(xdac.row24) v(xdac.row25) v(xdac.row26) v(xdac.row27) v(xdac.row28) v(xdac.row29) v(xdac.row30) v(xdac.row31)
save v(xdac.col0) v(xdac.col1) v(xdac.col2) v(xdac.col3) v(xdac.col4) v(xdac.col5) v(xdac.col6) v(xdac.col7) v(xdac.col8) v(xdac.col9) v(xdac.col10) v(xdac.col11) v(xdac.col12) v(xdac.col13) v(xdac.col14) v(xdac.col15) v(xdac.col16) v(xdac.col17) v(xdac.col18) v(xdac.col19) v(xdac.col20) v(xdac.col21) v(xdac.col22) v(xdac.col23) v(xdac.col24) v(xdac.col25) v(xdac.col26) v(xdac.col27) v(xdac.col28) v(xdac.col29) v(xdac.col30) v(xdac.col31)
save v(xdac.xtrim.s0) v(xdac.xtrim.s0n) v(xdac.xtrim.s1) v(xdac.xtrim.s1n) v(xdac.xtrim.s2) v(xdac.xtrim.s2n) v(xdac.xtrim.s3) v(xdac.xtrim.s3n) v(xdac.xtrim.s4) v(xdac.xtrim.s4n) v(xdac.xtrim.s5) v(xdac.xtrim.s5n)
