Kalora noise bench: output noise at code 512, with the trim string's share

* KLU has no noise analysis in ngspice, so this deck goes back to the Sparse solver.
.option sparse

vdda vdda 0 {vdd}
ibias vdda ibias 5u

* references, through the output resistance of the chip's reference buffers
vrefh refh_source 0 1.274
rrefh refh_source vrefh 10
vrefl refl_source 0 dc 0.25 ac 1
rrefl refl_source vrefl 10

* trim pins at code 32
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vddd}

* bias, buffer, trim DAC and array in the order of kalora_dac
xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias
xbuffer vdda 0 tap_out vout vout trim_sel trim_mid vbp vcp vbn vcn kalora_buffer
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim_lo trim_hi trim_sel trim_mid vbp vcp vdda 0
+ kalora_trim_dac

* The array is its schematic, wired here as kalora_array wires it. The extracted array's
* 19,000 capacitors stall ngspice's Sparse solver (no operating point after 20 CPU minutes,
* 34 s without them), and the extraction holds capacitance only, which at 1 and 10 kHz
* does not reach the output noise.
.include ../spice/kalora_string.spice
.include ../spice/kalora_switches.spice
xstring vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_hi_tap tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
+ tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78
+ tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94
+ tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108
+ tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122
+ tap123 tap124 tap125 tap126 tap127 tap128 tap129 tap130 tap131 tap132 tap133 tap134 tap135 tap136
+ tap137 tap138 tap139 tap140 tap141 tap142 tap143 tap144 tap145 tap146 tap147 tap148 tap149 tap150
+ tap151 tap152 tap153 tap154 tap155 tap156 tap157 tap158 tap159 tap160 tap161 tap162 tap163 tap164
+ tap165 tap166 tap167 tap168 tap169 tap170 tap171 tap172 tap173 tap174 tap175 tap176 tap177 tap178
+ tap179 tap180 tap181 tap182 tap183 tap184 tap185 tap186 tap187 tap188 tap189 tap190 tap191 tap192
+ tap193 tap194 tap195 tap196 tap197 tap198 tap199 tap200 tap201 tap202 tap203 tap204 tap205 tap206
+ tap207 tap208 tap209 tap210 tap211 tap212 tap213 tap214 tap215 tap216 tap217 tap218 tap219 tap220
+ tap221 tap222 tap223 tap224 tap225 tap226 tap227 tap228 tap229 tap230 tap231 tap232 tap233 tap234
+ tap235 tap236 tap237 tap238 tap239 tap240 tap241 tap242 tap243 tap244 tap245 tap246 tap247 tap248
+ tap249 tap250 tap251 tap252 tap253 tap254 tap255 tap256 tap257 tap258 tap259 tap260 tap261 tap262
+ tap263 tap264 tap265 tap266 tap267 tap268 tap269 tap270 tap271 tap272 tap273 tap274 tap275 tap276
+ tap277 tap278 tap279 tap280 tap281 tap282 tap283 tap284 tap285 tap286 tap287 tap288 tap289 tap290
+ tap291 tap292 tap293 tap294 tap295 tap296 tap297 tap298 tap299 tap300 tap301 tap302 tap303 tap304
+ tap305 tap306 tap307 tap308 tap309 tap310 tap311 tap312 tap313 tap314 tap315 tap316 tap317 tap318
+ tap319 tap320 tap321 tap322 tap323 tap324 tap325 tap326 tap327 tap328 tap329 tap330 tap331 tap332
+ tap333 tap334 tap335 tap336 tap337 tap338 tap339 tap340 tap341 tap342 tap343 tap344 tap345 tap346
+ tap347 tap348 tap349 tap350 tap351 tap352 tap353 tap354 tap355 tap356 tap357 tap358 tap359 tap360
+ tap361 tap362 tap363 tap364 tap365 tap366 tap367 tap368 tap369 tap370 tap371 tap372 tap373 tap374
+ tap375 tap376 tap377 tap378 tap379 tap380 tap381 tap382 tap383 tap384 tap385 tap386 tap387 tap388
+ tap389 tap390 tap391 tap392 tap393 tap394 tap395 tap396 tap397 tap398 tap399 tap400 tap401 tap402
+ tap403 tap404 tap405 tap406 tap407 tap408 tap409 tap410 tap411 tap412 tap413 tap414 tap415 tap416
+ tap417 tap418 tap419 tap420 tap421 tap422 tap423 tap424 tap425 tap426 tap427 tap428 tap429 tap430
+ tap431 tap432 tap433 tap434 tap435 tap436 tap437 tap438 tap439 tap440 tap441 tap442 tap443 tap444
+ tap445 tap446 tap447 tap448 tap449 tap450 tap451 tap452 tap453 tap454 tap455 tap456 tap457 tap458
+ tap459 tap460 tap461 tap462 tap463 tap464 tap465 tap466 tap467 tap468 tap469 tap470 tap471 tap472
+ tap473 tap474 tap475 tap476 tap477 tap478 tap479 tap480 tap481 tap482 tap483 tap484 tap485 tap486
+ tap487 tap488 tap489 tap490 tap491 tap492 tap493 tap494 tap495 tap496 tap497 tap498 tap499 tap500
+ tap501 tap502 tap503 tap504 tap505 tap506 tap507 tap508 tap509 tap510 tap511 tap512 tap513 tap514
+ tap515 tap516 tap517 tap518 tap519 tap520 tap521 tap522 tap523 tap524 tap525 tap526 tap527 tap528
+ tap529 tap530 tap531 tap532 tap533 tap534 tap535 tap536 tap537 tap538 tap539 tap540 tap541 tap542
+ tap543 tap544 tap545 tap546 tap547 tap548 tap549 tap550 tap551 tap552 tap553 tap554 tap555 tap556
+ tap557 tap558 tap559 tap560 tap561 tap562 tap563 tap564 tap565 tap566 tap567 tap568 tap569 tap570
+ tap571 tap572 tap573 tap574 tap575 tap576 tap577 tap578 tap579 tap580 tap581 tap582 tap583 tap584
+ tap585 tap586 tap587 tap588 tap589 tap590 tap591 tap592 tap593 tap594 tap595 tap596 tap597 tap598
+ tap599 tap600 tap601 tap602 tap603 tap604 tap605 tap606 tap607 tap608 tap609 tap610 tap611 tap612
+ tap613 tap614 tap615 tap616 tap617 tap618 tap619 tap620 tap621 tap622 tap623 tap624 tap625 tap626
+ tap627 tap628 tap629 tap630 tap631 tap632 tap633 tap634 tap635 tap636 tap637 tap638 tap639 tap640
+ tap641 tap642 tap643 tap644 tap645 tap646 tap647 tap648 tap649 tap650 tap651 tap652 tap653 tap654
+ tap655 tap656 tap657 tap658 tap659 tap660 tap661 tap662 tap663 tap664 tap665 tap666 tap667 tap668
+ tap669 tap670 tap671 tap672 tap673 tap674 tap675 tap676 tap677 tap678 tap679 tap680 tap681 tap682
+ tap683 tap684 tap685 tap686 tap687 tap688 tap689 tap690 tap691 tap692 tap693 tap694 tap695 tap696
+ tap697 tap698 tap699 tap700 tap701 tap702 tap703 tap704 tap705 tap706 tap707 tap708 tap709 tap710
+ tap711 tap712 tap713 tap714 tap715 tap716 tap717 tap718 tap719 tap720 tap721 tap722 tap723 tap724
+ tap725 tap726 tap727 tap728 tap729 tap730 tap731 tap732 tap733 tap734 tap735 tap736 tap737 tap738
+ tap739 tap740 tap741 tap742 tap743 tap744 tap745 tap746 tap747 tap748 tap749 tap750 tap751 tap752
+ tap753 tap754 tap755 tap756 tap757 tap758 tap759 tap760 tap761 tap762 tap763 tap764 tap765 tap766
+ tap767 tap768 tap769 tap770 tap771 tap772 tap773 tap774 tap775 tap776 tap777 tap778 tap779 tap780
+ tap781 tap782 tap783 tap784 tap785 tap786 tap787 tap788 tap789 tap790 tap791 tap792 tap793 tap794
+ tap795 tap796 tap797 tap798 tap799 tap800 tap801 tap802 tap803 tap804 tap805 tap806 tap807 tap808
+ tap809 tap810 tap811 tap812 tap813 tap814 tap815 tap816 tap817 tap818 tap819 tap820 tap821 tap822
+ tap823 tap824 tap825 tap826 tap827 tap828 tap829 tap830 tap831 tap832 tap833 tap834 tap835 tap836
+ tap837 tap838 tap839 tap840 tap841 tap842 tap843 tap844 tap845 tap846 tap847 tap848 tap849 tap850
+ tap851 tap852 tap853 tap854 tap855 tap856 tap857 tap858 tap859 tap860 tap861 tap862 tap863 tap864
+ tap865 tap866 tap867 tap868 tap869 tap870 tap871 tap872 tap873 tap874 tap875 tap876 tap877 tap878
+ tap879 tap880 tap881 tap882 tap883 tap884 tap885 tap886 tap887 tap888 tap889 tap890 tap891 tap892
+ tap893 tap894 tap895 tap896 tap897 tap898 tap899 tap900 tap901 tap902 tap903 tap904 tap905 tap906
+ tap907 tap908 tap909 tap910 tap911 tap912 tap913 tap914 tap915 tap916 tap917 tap918 tap919 tap920
+ tap921 tap922 tap923 tap924 tap925 tap926 tap927 tap928 tap929 tap930 tap931 tap932 tap933 tap934
+ tap935 tap936 tap937 tap938 tap939 tap940 tap941 tap942 tap943 tap944 tap945 tap946 tap947 tap948
+ tap949 tap950 tap951 tap952 tap953 tap954 tap955 tap956 tap957 tap958 tap959 tap960 tap961 tap962
+ tap963 tap964 tap965 tap966 tap967 tap968 tap969 tap970 tap971 tap972 tap973 tap974 tap975 tap976
+ tap977 tap978 tap979 tap980 tap981 tap982 tap983 tap984 tap985 tap986 tap987 tap988 tap989 tap990
+ tap991 tap992 tap993 tap994 tap995 tap996 tap997 tap998 tap999 tap1000 tap1001 tap1002 tap1003
+ tap1004 tap1005 tap1006 tap1007 tap1008 tap1009 tap1010 tap1011 tap1012 tap1013 tap1014 tap1015
+ tap1016 tap1017 tap1018 tap1019 tap1020 tap1021 tap1022 tap1023 vrefh 0 kalora_string
xswitches vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_hi_tap tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
+ tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78
+ tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94
+ tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108
+ tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122
+ tap123 tap124 tap125 tap126 tap127 tap128 tap129 tap130 tap131 tap132 tap133 tap134 tap135 tap136
+ tap137 tap138 tap139 tap140 tap141 tap142 tap143 tap144 tap145 tap146 tap147 tap148 tap149 tap150
+ tap151 tap152 tap153 tap154 tap155 tap156 tap157 tap158 tap159 tap160 tap161 tap162 tap163 tap164
+ tap165 tap166 tap167 tap168 tap169 tap170 tap171 tap172 tap173 tap174 tap175 tap176 tap177 tap178
+ tap179 tap180 tap181 tap182 tap183 tap184 tap185 tap186 tap187 tap188 tap189 tap190 tap191 tap192
+ tap193 tap194 tap195 tap196 tap197 tap198 tap199 tap200 tap201 tap202 tap203 tap204 tap205 tap206
+ tap207 tap208 tap209 tap210 tap211 tap212 tap213 tap214 tap215 tap216 tap217 tap218 tap219 tap220
+ tap221 tap222 tap223 tap224 tap225 tap226 tap227 tap228 tap229 tap230 tap231 tap232 tap233 tap234
+ tap235 tap236 tap237 tap238 tap239 tap240 tap241 tap242 tap243 tap244 tap245 tap246 tap247 tap248
+ tap249 tap250 tap251 tap252 tap253 tap254 tap255 tap256 tap257 tap258 tap259 tap260 tap261 tap262
+ tap263 tap264 tap265 tap266 tap267 tap268 tap269 tap270 tap271 tap272 tap273 tap274 tap275 tap276
+ tap277 tap278 tap279 tap280 tap281 tap282 tap283 tap284 tap285 tap286 tap287 tap288 tap289 tap290
+ tap291 tap292 tap293 tap294 tap295 tap296 tap297 tap298 tap299 tap300 tap301 tap302 tap303 tap304
+ tap305 tap306 tap307 tap308 tap309 tap310 tap311 tap312 tap313 tap314 tap315 tap316 tap317 tap318
+ tap319 tap320 tap321 tap322 tap323 tap324 tap325 tap326 tap327 tap328 tap329 tap330 tap331 tap332
+ tap333 tap334 tap335 tap336 tap337 tap338 tap339 tap340 tap341 tap342 tap343 tap344 tap345 tap346
+ tap347 tap348 tap349 tap350 tap351 tap352 tap353 tap354 tap355 tap356 tap357 tap358 tap359 tap360
+ tap361 tap362 tap363 tap364 tap365 tap366 tap367 tap368 tap369 tap370 tap371 tap372 tap373 tap374
+ tap375 tap376 tap377 tap378 tap379 tap380 tap381 tap382 tap383 tap384 tap385 tap386 tap387 tap388
+ tap389 tap390 tap391 tap392 tap393 tap394 tap395 tap396 tap397 tap398 tap399 tap400 tap401 tap402
+ tap403 tap404 tap405 tap406 tap407 tap408 tap409 tap410 tap411 tap412 tap413 tap414 tap415 tap416
+ tap417 tap418 tap419 tap420 tap421 tap422 tap423 tap424 tap425 tap426 tap427 tap428 tap429 tap430
+ tap431 tap432 tap433 tap434 tap435 tap436 tap437 tap438 tap439 tap440 tap441 tap442 tap443 tap444
+ tap445 tap446 tap447 tap448 tap449 tap450 tap451 tap452 tap453 tap454 tap455 tap456 tap457 tap458
+ tap459 tap460 tap461 tap462 tap463 tap464 tap465 tap466 tap467 tap468 tap469 tap470 tap471 tap472
+ tap473 tap474 tap475 tap476 tap477 tap478 tap479 tap480 tap481 tap482 tap483 tap484 tap485 tap486
+ tap487 tap488 tap489 tap490 tap491 tap492 tap493 tap494 tap495 tap496 tap497 tap498 tap499 tap500
+ tap501 tap502 tap503 tap504 tap505 tap506 tap507 tap508 tap509 tap510 tap511 tap512 tap513 tap514
+ tap515 tap516 tap517 tap518 tap519 tap520 tap521 tap522 tap523 tap524 tap525 tap526 tap527 tap528
+ tap529 tap530 tap531 tap532 tap533 tap534 tap535 tap536 tap537 tap538 tap539 tap540 tap541 tap542
+ tap543 tap544 tap545 tap546 tap547 tap548 tap549 tap550 tap551 tap552 tap553 tap554 tap555 tap556
+ tap557 tap558 tap559 tap560 tap561 tap562 tap563 tap564 tap565 tap566 tap567 tap568 tap569 tap570
+ tap571 tap572 tap573 tap574 tap575 tap576 tap577 tap578 tap579 tap580 tap581 tap582 tap583 tap584
+ tap585 tap586 tap587 tap588 tap589 tap590 tap591 tap592 tap593 tap594 tap595 tap596 tap597 tap598
+ tap599 tap600 tap601 tap602 tap603 tap604 tap605 tap606 tap607 tap608 tap609 tap610 tap611 tap612
+ tap613 tap614 tap615 tap616 tap617 tap618 tap619 tap620 tap621 tap622 tap623 tap624 tap625 tap626
+ tap627 tap628 tap629 tap630 tap631 tap632 tap633 tap634 tap635 tap636 tap637 tap638 tap639 tap640
+ tap641 tap642 tap643 tap644 tap645 tap646 tap647 tap648 tap649 tap650 tap651 tap652 tap653 tap654
+ tap655 tap656 tap657 tap658 tap659 tap660 tap661 tap662 tap663 tap664 tap665 tap666 tap667 tap668
+ tap669 tap670 tap671 tap672 tap673 tap674 tap675 tap676 tap677 tap678 tap679 tap680 tap681 tap682
+ tap683 tap684 tap685 tap686 tap687 tap688 tap689 tap690 tap691 tap692 tap693 tap694 tap695 tap696
+ tap697 tap698 tap699 tap700 tap701 tap702 tap703 tap704 tap705 tap706 tap707 tap708 tap709 tap710
+ tap711 tap712 tap713 tap714 tap715 tap716 tap717 tap718 tap719 tap720 tap721 tap722 tap723 tap724
+ tap725 tap726 tap727 tap728 tap729 tap730 tap731 tap732 tap733 tap734 tap735 tap736 tap737 tap738
+ tap739 tap740 tap741 tap742 tap743 tap744 tap745 tap746 tap747 tap748 tap749 tap750 tap751 tap752
+ tap753 tap754 tap755 tap756 tap757 tap758 tap759 tap760 tap761 tap762 tap763 tap764 tap765 tap766
+ tap767 tap768 tap769 tap770 tap771 tap772 tap773 tap774 tap775 tap776 tap777 tap778 tap779 tap780
+ tap781 tap782 tap783 tap784 tap785 tap786 tap787 tap788 tap789 tap790 tap791 tap792 tap793 tap794
+ tap795 tap796 tap797 tap798 tap799 tap800 tap801 tap802 tap803 tap804 tap805 tap806 tap807 tap808
+ tap809 tap810 tap811 tap812 tap813 tap814 tap815 tap816 tap817 tap818 tap819 tap820 tap821 tap822
+ tap823 tap824 tap825 tap826 tap827 tap828 tap829 tap830 tap831 tap832 tap833 tap834 tap835 tap836
+ tap837 tap838 tap839 tap840 tap841 tap842 tap843 tap844 tap845 tap846 tap847 tap848 tap849 tap850
+ tap851 tap852 tap853 tap854 tap855 tap856 tap857 tap858 tap859 tap860 tap861 tap862 tap863 tap864
+ tap865 tap866 tap867 tap868 tap869 tap870 tap871 tap872 tap873 tap874 tap875 tap876 tap877 tap878
+ tap879 tap880 tap881 tap882 tap883 tap884 tap885 tap886 tap887 tap888 tap889 tap890 tap891 tap892
+ tap893 tap894 tap895 tap896 tap897 tap898 tap899 tap900 tap901 tap902 tap903 tap904 tap905 tap906
+ tap907 tap908 tap909 tap910 tap911 tap912 tap913 tap914 tap915 tap916 tap917 tap918 tap919 tap920
+ tap921 tap922 tap923 tap924 tap925 tap926 tap927 tap928 tap929 tap930 tap931 tap932 tap933 tap934
+ tap935 tap936 tap937 tap938 tap939 tap940 tap941 tap942 tap943 tap944 tap945 tap946 tap947 tap948
+ tap949 tap950 tap951 tap952 tap953 tap954 tap955 tap956 tap957 tap958 tap959 tap960 tap961 tap962
+ tap963 tap964 tap965 tap966 tap967 tap968 tap969 tap970 tap971 tap972 tap973 tap974 tap975 tap976
+ tap977 tap978 tap979 tap980 tap981 tap982 tap983 tap984 tap985 tap986 tap987 tap988 tap989 tap990
+ tap991 tap992 tap993 tap994 tap995 tap996 tap997 tap998 tap999 tap1000 tap1001 tap1002 tap1003
+ tap1004 tap1005 tap1006 tap1007 tap1008 tap1009 tap1010 tap1011 tap1012 tap1013 tap1014 tap1015
+ tap1016 tap1017 tap1018 tap1019 tap1020 tap1021 tap1022 tap1023 row0 row1 row2 row3 row4 row5 row6
+ row7 row8 row9 row10 row11 row12 row13 row14 row15 row16 row17 row18 row19 row20 row21 row22 row23
+ row24 row25 row26 row27 row28 row29 row30 row31 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9
+ col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25
+ col26 col27 col28 col29 col30 col31 tap_out 0 kalora_switches
xtrim_lo vrefl trim_lo 0 rppd w=1u l=1u
xtrim_hi trim_hi_tap trim_hi 0 rppd w=1u l=1u

* code 512 is row 16 and column 0
* The lines are held as the shifters hold them, behind their output devices' on-resistance
* at typical (2.14 kOhm to VDDA, 1.49 kOhm to VSS), so no latch is solved here.
vrow_on row_on 0 {vdd}
vline_off line_off 0 0
r_row0 line_off row0 1.49k
r_row1 line_off row1 1.49k
r_row2 line_off row2 1.49k
r_row3 line_off row3 1.49k
r_row4 line_off row4 1.49k
r_row5 line_off row5 1.49k
r_row6 line_off row6 1.49k
r_row7 line_off row7 1.49k
r_row8 line_off row8 1.49k
r_row9 line_off row9 1.49k
r_row10 line_off row10 1.49k
r_row11 line_off row11 1.49k
r_row12 line_off row12 1.49k
r_row13 line_off row13 1.49k
r_row14 line_off row14 1.49k
r_row15 line_off row15 1.49k
r_row16 row_on row16 2.14k
r_row17 line_off row17 1.49k
r_row18 line_off row18 1.49k
r_row19 line_off row19 1.49k
r_row20 line_off row20 1.49k
r_row21 line_off row21 1.49k
r_row22 line_off row22 1.49k
r_row23 line_off row23 1.49k
r_row24 line_off row24 1.49k
r_row25 line_off row25 1.49k
r_row26 line_off row26 1.49k
r_row27 line_off row27 1.49k
r_row28 line_off row28 1.49k
r_row29 line_off row29 1.49k
r_row30 line_off row30 1.49k
r_row31 line_off row31 1.49k
r_col0 row_on col0 2.14k
r_col1 line_off col1 1.49k
r_col2 line_off col2 1.49k
r_col3 line_off col3 1.49k
r_col4 line_off col4 1.49k
r_col5 line_off col5 1.49k
r_col6 line_off col6 1.49k
r_col7 line_off col7 1.49k
r_col8 line_off col8 1.49k
r_col9 line_off col9 1.49k
r_col10 line_off col10 1.49k
r_col11 line_off col11 1.49k
r_col12 line_off col12 1.49k
r_col13 line_off col13 1.49k
r_col14 line_off col14 1.49k
r_col15 line_off col15 1.49k
r_col16 line_off col16 1.49k
r_col17 line_off col17 1.49k
r_col18 line_off col18 1.49k
r_col19 line_off col19 1.49k
r_col20 line_off col20 1.49k
r_col21 line_off col21 1.49k
r_col22 line_off col22 1.49k
r_col23 line_off col23 1.49k
r_col24 line_off col24 1.49k
r_col25 line_off col25 1.49k
r_col26 line_off col26 1.49k
r_col27 line_off col27 1.49k
r_col28 line_off col28 1.49k
r_col29 line_off col29 1.49k
r_col30 line_off col30 1.49k
r_col31 line_off col31 1.49k

* output load
cload vout 0 50p
rload vout 0 20k

.control
set num_threads=1

* trim code 32, then code 0, where TRIM_SEL sits on TRIM_LO and the string's noise at
* TRIM_MID is no longer shared by both gates of the auxiliary pair
foreach trim_code 32 0
  if $trim_code = 0
    alter vtrim5 dc=0
  end

  * The operating point must put VOUT within 2 mV of its level at the trim code (one
  * nominal step of 0.533 mV a code from 0.762 V at code 32), or the noise is not this circuit's.
  op
  let vout_now = v(vout)
  let vout_miss = vout_now - (0.762 - (32 - $trim_code) * 0.533m)
  echo "trim code $trim_code: VOUT $&vout_now V, $&vout_miss V from its level"
  if abs(vout_miss) > 2m
    echo "ERROR: the operating point at trim code $trim_code is not the buffer's"
  end
  setplot const

  * the two frequencies only, with each device's part of the output noise
  noise v(vout) vrefl dec 1 1k 10k 1
  setplot previous
  let total_power = onoise_spectrum^2

  * the string's 63 units: unit 32 in two halves, the others at every depth of the
  * two nested segments
  let string_power = onoise_n.xtrim.xmid_low.nr1^2 + onoise_n.xtrim.xmid_high.nr1^2
  let tree_power = onoise_n.xtrim.xpass.xn_a.nsg13_hv_nmos^2 + onoise_n.xtrim.xpass.xn_b.nsg13_hv_nmos^2
  let units = 2
  let passes = 1
  foreach top xlow xhigh
    let depth = 0
    while depth < 5
      let index = 0
      while index < 2^depth
        set path = n.xtrim.{$top}
        let rest = index
        let level = 0
        while level < depth
          if rest - 2 * floor(rest / 2) > 0.5
            set path = {$path}.xhigh
          else
            set path = {$path}.xlow
          end
          let rest = floor(rest / 2)
          let level = level + 1
        end
        set unit_name = onoise_{$path}.xunit.xr.nr1
        set pass_a = onoise_{$path}.xpass.xn_a.nsg13_hv_nmos
        set pass_b = onoise_{$path}.xpass.xn_b.nsg13_hv_nmos
        let string_power = string_power + {$unit_name}^2
        let tree_power = tree_power + {$pass_a}^2 + {$pass_b}^2
        let units = units + 1
        let passes = passes + 1
        let index = index + 1
      end
      let depth = depth + 1
    end
  end
  echo "trim code $trim_code: $&units string resistors and $&passes passes summed"

  * a poly resistor must be seen to make noise, or the share means nothing
  if string_power[0] <= 0 or string_power[1] <= 0
    echo "ERROR: the trim string's poly units show no noise"
  end

  let onoise_nv = onoise_spectrum * 1e9
  let string_pct = 100 * string_power / total_power
  let tree_pct = 100 * tree_power / total_power
  let noise_1k = onoise_nv[0]
  let noise_10k = onoise_nv[1]
  let string_1k = string_pct[0]
  let string_10k = string_pct[1]
  let tree_1k = tree_pct[0]
  let tree_10k = tree_pct[1]
  if $trim_code = 32
    set suffix = ""
  else
    set suffix = "_trim0"
  end
  echo "onoise_1k{$suffix}_nv = $&noise_1k"
  echo "onoise_10k{$suffix}_nv = $&noise_10k"
  echo "trim_share_1k{$suffix}_pct = $&string_1k"
  echo "trim_share_10k{$suffix}_pct = $&string_10k"
  echo "tree_share_1k{$suffix}_pct = $&tree_1k"
  echo "tree_share_10k{$suffix}_pct = $&tree_10k"
  setplot const
end
.endc
.end
