Kalora array taps at TAP_OUT, 33 codes by operating points

* References through 1 Ohm. The 6.4 uA string current drops about 6 uV in each,
* which the figure keeps, since it is held to the source levels.
vrefh refh_source 0 1.274
rrefh refh_source refh 1
vrefl refl_source 0 0.25
rrefl refl_source refl 1

xdut refh refl row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14
+ row15 row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29
+ row30 row31 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14
+ col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29
+ col30 col31 tap_out trim_lo trim_hi 0 kalora_array

* Buffer gates
ctap_out tap_out 0 0.2p
ctrim_lo trim_lo 0 0.2p
ctrim_hi trim_hi 0 0.2p

* Unloaded copy of the string, for the leakage shift at codes 512 and 1023
.include ../spice/kalora_string.spice
vcopy_h copy_h_source 0 1.274
rcopy_h copy_h_source copy_h 1
vcopy_l copy_l_source 0 0.25
rcopy_l copy_l_source copy_l 1
xcopy copy_l u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46
+ u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 u64 u65 u66 u67 u68 u69
+ u70 u71 u72 u73 u74 u75 u76 u77 u78 u79 u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92
+ u93 u94 u95 u96 u97 u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111 u112
+ u113 u114 u115 u116 u117 u118 u119 u120 u121 u122 u123 u124 u125 u126 u127 u128 u129 u130 u131
+ u132 u133 u134 u135 u136 u137 u138 u139 u140 u141 u142 u143 u144 u145 u146 u147 u148 u149 u150
+ u151 u152 u153 u154 u155 u156 u157 u158 u159 u160 u161 u162 u163 u164 u165 u166 u167 u168 u169
+ u170 u171 u172 u173 u174 u175 u176 u177 u178 u179 u180 u181 u182 u183 u184 u185 u186 u187 u188
+ u189 u190 u191 u192 u193 u194 u195 u196 u197 u198 u199 u200 u201 u202 u203 u204 u205 u206 u207
+ u208 u209 u210 u211 u212 u213 u214 u215 u216 u217 u218 u219 u220 u221 u222 u223 u224 u225 u226
+ u227 u228 u229 u230 u231 u232 u233 u234 u235 u236 u237 u238 u239 u240 u241 u242 u243 u244 u245
+ u246 u247 u248 u249 u250 u251 u252 u253 u254 u255 u256 u257 u258 u259 u260 u261 u262 u263 u264
+ u265 u266 u267 u268 u269 u270 u271 u272 u273 u274 u275 u276 u277 u278 u279 u280 u281 u282 u283
+ u284 u285 u286 u287 u288 u289 u290 u291 u292 u293 u294 u295 u296 u297 u298 u299 u300 u301 u302
+ u303 u304 u305 u306 u307 u308 u309 u310 u311 u312 u313 u314 u315 u316 u317 u318 u319 u320 u321
+ u322 u323 u324 u325 u326 u327 u328 u329 u330 u331 u332 u333 u334 u335 u336 u337 u338 u339 u340
+ u341 u342 u343 u344 u345 u346 u347 u348 u349 u350 u351 u352 u353 u354 u355 u356 u357 u358 u359
+ u360 u361 u362 u363 u364 u365 u366 u367 u368 u369 u370 u371 u372 u373 u374 u375 u376 u377 u378
+ u379 u380 u381 u382 u383 u384 u385 u386 u387 u388 u389 u390 u391 u392 u393 u394 u395 u396 u397
+ u398 u399 u400 u401 u402 u403 u404 u405 u406 u407 u408 u409 u410 u411 u412 u413 u414 u415 u416
+ u417 u418 u419 u420 u421 u422 u423 u424 u425 u426 u427 u428 u429 u430 u431 u432 u433 u434 u435
+ u436 u437 u438 u439 u440 u441 u442 u443 u444 u445 u446 u447 u448 u449 u450 u451 u452 u453 u454
+ u455 u456 u457 u458 u459 u460 u461 u462 u463 u464 u465 u466 u467 u468 u469 u470 u471 u472 u473
+ u474 u475 u476 u477 u478 u479 u480 u481 u482 u483 u484 u485 u486 u487 u488 u489 u490 u491 u492
+ u493 u494 u495 u496 u497 u498 u499 u500 u501 u502 u503 u504 u505 u506 u507 u508 u509 u510 u511
+ u512 u513 u514 u515 u516 u517 u518 u519 u520 u521 u522 u523 u524 u525 u526 u527 u528 u529 u530
+ u531 u532 u533 u534 u535 u536 u537 u538 u539 u540 u541 u542 u543 u544 u545 u546 u547 u548 u549
+ u550 u551 u552 u553 u554 u555 u556 u557 u558 u559 u560 u561 u562 u563 u564 u565 u566 u567 u568
+ u569 u570 u571 u572 u573 u574 u575 u576 u577 u578 u579 u580 u581 u582 u583 u584 u585 u586 u587
+ u588 u589 u590 u591 u592 u593 u594 u595 u596 u597 u598 u599 u600 u601 u602 u603 u604 u605 u606
+ u607 u608 u609 u610 u611 u612 u613 u614 u615 u616 u617 u618 u619 u620 u621 u622 u623 u624 u625
+ u626 u627 u628 u629 u630 u631 u632 u633 u634 u635 u636 u637 u638 u639 u640 u641 u642 u643 u644
+ u645 u646 u647 u648 u649 u650 u651 u652 u653 u654 u655 u656 u657 u658 u659 u660 u661 u662 u663
+ u664 u665 u666 u667 u668 u669 u670 u671 u672 u673 u674 u675 u676 u677 u678 u679 u680 u681 u682
+ u683 u684 u685 u686 u687 u688 u689 u690 u691 u692 u693 u694 u695 u696 u697 u698 u699 u700 u701
+ u702 u703 u704 u705 u706 u707 u708 u709 u710 u711 u712 u713 u714 u715 u716 u717 u718 u719 u720
+ u721 u722 u723 u724 u725 u726 u727 u728 u729 u730 u731 u732 u733 u734 u735 u736 u737 u738 u739
+ u740 u741 u742 u743 u744 u745 u746 u747 u748 u749 u750 u751 u752 u753 u754 u755 u756 u757 u758
+ u759 u760 u761 u762 u763 u764 u765 u766 u767 u768 u769 u770 u771 u772 u773 u774 u775 u776 u777
+ u778 u779 u780 u781 u782 u783 u784 u785 u786 u787 u788 u789 u790 u791 u792 u793 u794 u795 u796
+ u797 u798 u799 u800 u801 u802 u803 u804 u805 u806 u807 u808 u809 u810 u811 u812 u813 u814 u815
+ u816 u817 u818 u819 u820 u821 u822 u823 u824 u825 u826 u827 u828 u829 u830 u831 u832 u833 u834
+ u835 u836 u837 u838 u839 u840 u841 u842 u843 u844 u845 u846 u847 u848 u849 u850 u851 u852 u853
+ u854 u855 u856 u857 u858 u859 u860 u861 u862 u863 u864 u865 u866 u867 u868 u869 u870 u871 u872
+ u873 u874 u875 u876 u877 u878 u879 u880 u881 u882 u883 u884 u885 u886 u887 u888 u889 u890 u891
+ u892 u893 u894 u895 u896 u897 u898 u899 u900 u901 u902 u903 u904 u905 u906 u907 u908 u909 u910
+ u911 u912 u913 u914 u915 u916 u917 u918 u919 u920 u921 u922 u923 u924 u925 u926 u927 u928 u929
+ u930 u931 u932 u933 u934 u935 u936 u937 u938 u939 u940 u941 u942 u943 u944 u945 u946 u947 u948
+ u949 u950 u951 u952 u953 u954 u955 u956 u957 u958 u959 u960 u961 u962 u963 u964 u965 u966 u967
+ u968 u969 u970 u971 u972 u973 u974 u975 u976 u977 u978 u979 u980 u981 u982 u983 u984 u985 u986
+ u987 u988 u989 u990 u991 u992 u993 u994 u995 u996 u997 u998 u999 u1000 u1001 u1002 u1003 u1004
+ u1005 u1006 u1007 u1008 u1009 u1010 u1011 u1012 u1013 u1014 u1015 u1016 u1017 u1018 u1019
+ u1020 u1021 u1022 u1023 copy_h 0 kalora_string

vvdda vdda 0 {vdd}
.include line_drivers.inc

.control
set num_threads=1
* A tap is read to well below a microvolt, far under the default vntol and
* reltol, so both are tightened.
option reltol=1e-6 vntol=1e-10 abstol=1e-15
* Only what the loop reads, at the two probed codes: with every node saved, each of
* the 34 plots held them all and the run took 113 s at typical, with these 77 s.
save v(vdda) v(tap_out) v(copy_l) v(copy_h) i(vcopy_h) v(u512) v(u1023) v(xdut.tap512) v(xdut.tap1023)
op
let on = v(vdda)
set drive = "$&on"
set row_source = vrow16
set column_source = vcol0

* codes 0, 32, ..., 992 and 1023; odd rows run right to left
* Each op opens a new plot, so the loop keeps its state and its results in
* variables, which are printed only once every code has reached TAP_OUT.
set index = 0
set worst = 0
set unreached = 0
set codes = ( )
set errors = ( )
repeat 33
  let code = 32 * $index
  if $index = 32
    let code = 1023
  end
  let row = floor(code / 32)
  let position = code - 32 * row
  let column = position
  if row - 2 * floor(row / 2) = 1
    let column = 31 - position
  end
  set code_value = "$&code"

  alter $row_source dc = 0
  alter $column_source dc = 0
  set row_source = vrow{$&row}
  set column_source = vcol{$&column}
  alter $row_source dc = $drive
  alter $column_source dc = $drive
  op

  let error = (v(tap_out) - (0.25 + $code_value * (1.274 - 0.25) / 1024)) * 1e6
  let magnitude = abs(error)
  set codes = ( $codes $code_value )
  set errors = ( $errors "$&error" )

  set probe = 0
  if $code_value = 512
    set probe = 1
  end
  if $code_value = 1023
    set probe = 1
  end
  if $probe = 1
    let ideal = v(u{$code_value})
    let current = -i(vcopy_h)
    let below = (ideal - v(copy_l)) / current
    let above = (v(copy_h) - ideal) / current
    let shift = (v(xdut.tap{$code_value}) - ideal) * 1e6
    let leak = shift * (below + above) / (below * above) * 1e3
    set shift_{$code_value} = "$&shift"
    set leak_{$code_value} = "$&leak"
  end

  if magnitude > $worst
    set worst = "$&magnitude"
  end
  if magnitude > 5000
    let count = $unreached + 1
    set unreached = "$&count"
  end
  let next = $index + 1
  set index = "$&next"
end

* A tap that never reached TAP_OUT voids the run rather than printing a figure.
if $unreached > 0
  echo "Error: TAP_OUT is more than 5 mV from the selected tap at $unreached codes"
  let tap_unreached = no_such_vector
else
  set index = 1
  foreach error $errors
    echo "tap_error_uv_$codes[$index] = $error"
    let next = $index + 1
    set index = "$&next"
  end
  echo "tap_error_max_uv = $worst"
  echo "shift_uv_512 = $shift_512"
  echo "leak_na_512 = $leak_512"
  echo "shift_uv_1023 = $shift_1023"
  echo "leak_na_1023 = $leak_1023"
end
.endc
.end
