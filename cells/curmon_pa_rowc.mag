magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1198 1595 15264 1622
rect -1300 -1430 15366 1595
<< nwell >>
rect -40 -170 14106 335
<< pmoslvt >>
rect 62 0 132 240
rect 198 0 268 240
rect 334 0 404 240
rect 470 0 540 240
rect 606 0 676 240
rect 742 0 812 240
rect 878 0 948 240
rect 1014 0 1084 240
rect 1150 0 1220 240
rect 1286 0 1356 240
rect 1422 0 1492 240
rect 1558 0 1628 240
rect 1694 0 1764 240
rect 1830 0 1900 240
rect 1966 0 2036 240
rect 2102 0 2172 240
rect 2238 0 2308 240
rect 2374 0 2444 240
rect 2510 0 2580 240
rect 2646 0 2716 240
rect 2782 0 2852 240
rect 2918 0 2988 240
rect 3054 0 3124 240
rect 3190 0 3260 240
rect 3326 0 3396 240
rect 3462 0 3532 240
rect 3598 0 3668 240
rect 3734 0 3804 240
rect 3870 0 3940 240
rect 4006 0 4076 240
rect 4142 0 4212 240
rect 4278 0 4348 240
rect 4414 0 4484 240
rect 4550 0 4620 240
rect 4686 0 4756 240
rect 4822 0 4892 240
rect 4958 0 5028 240
rect 5094 0 5164 240
rect 5230 0 5300 240
rect 5366 0 5436 240
rect 5502 0 5572 240
rect 5638 0 5708 240
rect 5774 0 5844 240
rect 5910 0 5980 240
rect 6046 0 6116 240
rect 6182 0 6252 240
rect 6318 0 6388 240
rect 6454 0 6524 240
rect 6590 0 6660 240
rect 6726 0 6796 240
rect 6862 0 6932 240
rect 6998 0 7068 240
rect 7134 0 7204 240
rect 7270 0 7340 240
rect 7406 0 7476 240
rect 7542 0 7612 240
rect 7678 0 7748 240
rect 7814 0 7884 240
rect 7950 0 8020 240
rect 8086 0 8156 240
rect 8222 0 8292 240
rect 8358 0 8428 240
rect 8494 0 8564 240
rect 8630 0 8700 240
rect 8766 0 8836 240
rect 8902 0 8972 240
rect 9038 0 9108 240
rect 9174 0 9244 240
rect 9310 0 9380 240
rect 9446 0 9516 240
rect 9582 0 9652 240
rect 9718 0 9788 240
rect 9854 0 9924 240
rect 9990 0 10060 240
rect 10126 0 10196 240
rect 10262 0 10332 240
rect 10398 0 10468 240
rect 10534 0 10604 240
rect 10670 0 10740 240
rect 10806 0 10876 240
rect 10942 0 11012 240
rect 11078 0 11148 240
rect 11214 0 11284 240
rect 11350 0 11420 240
rect 11486 0 11556 240
rect 11622 0 11692 240
rect 11758 0 11828 240
rect 11894 0 11964 240
rect 12030 0 12100 240
rect 12166 0 12236 240
rect 12302 0 12372 240
rect 12438 0 12508 240
rect 12574 0 12644 240
rect 12710 0 12780 240
rect 12846 0 12916 240
rect 12982 0 13052 240
rect 13118 0 13188 240
rect 13254 0 13324 240
rect 13390 0 13460 240
rect 13526 0 13596 240
rect 13662 0 13732 240
rect 13798 0 13868 240
rect 13934 0 14004 240
<< pdiff >>
rect 0 228 62 240
rect 0 12 12 228
rect 46 12 62 228
rect 0 0 62 12
rect 132 228 198 240
rect 132 12 148 228
rect 182 12 198 228
rect 132 0 198 12
rect 268 228 334 240
rect 268 12 284 228
rect 318 12 334 228
rect 268 0 334 12
rect 404 228 470 240
rect 404 12 420 228
rect 454 12 470 228
rect 404 0 470 12
rect 540 228 606 240
rect 540 12 556 228
rect 590 12 606 228
rect 540 0 606 12
rect 676 228 742 240
rect 676 12 692 228
rect 726 12 742 228
rect 676 0 742 12
rect 812 228 878 240
rect 812 12 828 228
rect 862 12 878 228
rect 812 0 878 12
rect 948 228 1014 240
rect 948 12 964 228
rect 998 12 1014 228
rect 948 0 1014 12
rect 1084 228 1150 240
rect 1084 12 1100 228
rect 1134 12 1150 228
rect 1084 0 1150 12
rect 1220 228 1286 240
rect 1220 12 1236 228
rect 1270 12 1286 228
rect 1220 0 1286 12
rect 1356 228 1422 240
rect 1356 12 1372 228
rect 1406 12 1422 228
rect 1356 0 1422 12
rect 1492 228 1558 240
rect 1492 12 1508 228
rect 1542 12 1558 228
rect 1492 0 1558 12
rect 1628 228 1694 240
rect 1628 12 1644 228
rect 1678 12 1694 228
rect 1628 0 1694 12
rect 1764 228 1830 240
rect 1764 12 1780 228
rect 1814 12 1830 228
rect 1764 0 1830 12
rect 1900 228 1966 240
rect 1900 12 1916 228
rect 1950 12 1966 228
rect 1900 0 1966 12
rect 2036 228 2102 240
rect 2036 12 2052 228
rect 2086 12 2102 228
rect 2036 0 2102 12
rect 2172 228 2238 240
rect 2172 12 2188 228
rect 2222 12 2238 228
rect 2172 0 2238 12
rect 2308 228 2374 240
rect 2308 12 2324 228
rect 2358 12 2374 228
rect 2308 0 2374 12
rect 2444 228 2510 240
rect 2444 12 2460 228
rect 2494 12 2510 228
rect 2444 0 2510 12
rect 2580 228 2646 240
rect 2580 12 2596 228
rect 2630 12 2646 228
rect 2580 0 2646 12
rect 2716 228 2782 240
rect 2716 12 2732 228
rect 2766 12 2782 228
rect 2716 0 2782 12
rect 2852 228 2918 240
rect 2852 12 2868 228
rect 2902 12 2918 228
rect 2852 0 2918 12
rect 2988 228 3054 240
rect 2988 12 3004 228
rect 3038 12 3054 228
rect 2988 0 3054 12
rect 3124 228 3190 240
rect 3124 12 3140 228
rect 3174 12 3190 228
rect 3124 0 3190 12
rect 3260 228 3326 240
rect 3260 12 3276 228
rect 3310 12 3326 228
rect 3260 0 3326 12
rect 3396 228 3462 240
rect 3396 12 3412 228
rect 3446 12 3462 228
rect 3396 0 3462 12
rect 3532 228 3598 240
rect 3532 12 3548 228
rect 3582 12 3598 228
rect 3532 0 3598 12
rect 3668 228 3734 240
rect 3668 12 3684 228
rect 3718 12 3734 228
rect 3668 0 3734 12
rect 3804 228 3870 240
rect 3804 12 3820 228
rect 3854 12 3870 228
rect 3804 0 3870 12
rect 3940 228 4006 240
rect 3940 12 3956 228
rect 3990 12 4006 228
rect 3940 0 4006 12
rect 4076 228 4142 240
rect 4076 12 4092 228
rect 4126 12 4142 228
rect 4076 0 4142 12
rect 4212 228 4278 240
rect 4212 12 4228 228
rect 4262 12 4278 228
rect 4212 0 4278 12
rect 4348 228 4414 240
rect 4348 12 4364 228
rect 4398 12 4414 228
rect 4348 0 4414 12
rect 4484 228 4550 240
rect 4484 12 4500 228
rect 4534 12 4550 228
rect 4484 0 4550 12
rect 4620 228 4686 240
rect 4620 12 4636 228
rect 4670 12 4686 228
rect 4620 0 4686 12
rect 4756 228 4822 240
rect 4756 12 4772 228
rect 4806 12 4822 228
rect 4756 0 4822 12
rect 4892 228 4958 240
rect 4892 12 4908 228
rect 4942 12 4958 228
rect 4892 0 4958 12
rect 5028 228 5094 240
rect 5028 12 5044 228
rect 5078 12 5094 228
rect 5028 0 5094 12
rect 5164 228 5230 240
rect 5164 12 5180 228
rect 5214 12 5230 228
rect 5164 0 5230 12
rect 5300 228 5366 240
rect 5300 12 5316 228
rect 5350 12 5366 228
rect 5300 0 5366 12
rect 5436 228 5502 240
rect 5436 12 5452 228
rect 5486 12 5502 228
rect 5436 0 5502 12
rect 5572 228 5638 240
rect 5572 12 5588 228
rect 5622 12 5638 228
rect 5572 0 5638 12
rect 5708 228 5774 240
rect 5708 12 5724 228
rect 5758 12 5774 228
rect 5708 0 5774 12
rect 5844 228 5910 240
rect 5844 12 5860 228
rect 5894 12 5910 228
rect 5844 0 5910 12
rect 5980 228 6046 240
rect 5980 12 5996 228
rect 6030 12 6046 228
rect 5980 0 6046 12
rect 6116 228 6182 240
rect 6116 12 6132 228
rect 6166 12 6182 228
rect 6116 0 6182 12
rect 6252 228 6318 240
rect 6252 12 6268 228
rect 6302 12 6318 228
rect 6252 0 6318 12
rect 6388 228 6454 240
rect 6388 12 6404 228
rect 6438 12 6454 228
rect 6388 0 6454 12
rect 6524 228 6590 240
rect 6524 12 6540 228
rect 6574 12 6590 228
rect 6524 0 6590 12
rect 6660 228 6726 240
rect 6660 12 6676 228
rect 6710 12 6726 228
rect 6660 0 6726 12
rect 6796 228 6862 240
rect 6796 12 6812 228
rect 6846 12 6862 228
rect 6796 0 6862 12
rect 6932 228 6998 240
rect 6932 12 6948 228
rect 6982 12 6998 228
rect 6932 0 6998 12
rect 7068 228 7134 240
rect 7068 12 7084 228
rect 7118 12 7134 228
rect 7068 0 7134 12
rect 7204 228 7270 240
rect 7204 12 7220 228
rect 7254 12 7270 228
rect 7204 0 7270 12
rect 7340 228 7406 240
rect 7340 12 7356 228
rect 7390 12 7406 228
rect 7340 0 7406 12
rect 7476 228 7542 240
rect 7476 12 7492 228
rect 7526 12 7542 228
rect 7476 0 7542 12
rect 7612 228 7678 240
rect 7612 12 7628 228
rect 7662 12 7678 228
rect 7612 0 7678 12
rect 7748 228 7814 240
rect 7748 12 7764 228
rect 7798 12 7814 228
rect 7748 0 7814 12
rect 7884 228 7950 240
rect 7884 12 7900 228
rect 7934 12 7950 228
rect 7884 0 7950 12
rect 8020 228 8086 240
rect 8020 12 8036 228
rect 8070 12 8086 228
rect 8020 0 8086 12
rect 8156 228 8222 240
rect 8156 12 8172 228
rect 8206 12 8222 228
rect 8156 0 8222 12
rect 8292 228 8358 240
rect 8292 12 8308 228
rect 8342 12 8358 228
rect 8292 0 8358 12
rect 8428 228 8494 240
rect 8428 12 8444 228
rect 8478 12 8494 228
rect 8428 0 8494 12
rect 8564 228 8630 240
rect 8564 12 8580 228
rect 8614 12 8630 228
rect 8564 0 8630 12
rect 8700 228 8766 240
rect 8700 12 8716 228
rect 8750 12 8766 228
rect 8700 0 8766 12
rect 8836 228 8902 240
rect 8836 12 8852 228
rect 8886 12 8902 228
rect 8836 0 8902 12
rect 8972 228 9038 240
rect 8972 12 8988 228
rect 9022 12 9038 228
rect 8972 0 9038 12
rect 9108 228 9174 240
rect 9108 12 9124 228
rect 9158 12 9174 228
rect 9108 0 9174 12
rect 9244 228 9310 240
rect 9244 12 9260 228
rect 9294 12 9310 228
rect 9244 0 9310 12
rect 9380 228 9446 240
rect 9380 12 9396 228
rect 9430 12 9446 228
rect 9380 0 9446 12
rect 9516 228 9582 240
rect 9516 12 9532 228
rect 9566 12 9582 228
rect 9516 0 9582 12
rect 9652 228 9718 240
rect 9652 12 9668 228
rect 9702 12 9718 228
rect 9652 0 9718 12
rect 9788 228 9854 240
rect 9788 12 9804 228
rect 9838 12 9854 228
rect 9788 0 9854 12
rect 9924 228 9990 240
rect 9924 12 9940 228
rect 9974 12 9990 228
rect 9924 0 9990 12
rect 10060 228 10126 240
rect 10060 12 10076 228
rect 10110 12 10126 228
rect 10060 0 10126 12
rect 10196 228 10262 240
rect 10196 12 10212 228
rect 10246 12 10262 228
rect 10196 0 10262 12
rect 10332 228 10398 240
rect 10332 12 10348 228
rect 10382 12 10398 228
rect 10332 0 10398 12
rect 10468 228 10534 240
rect 10468 12 10484 228
rect 10518 12 10534 228
rect 10468 0 10534 12
rect 10604 228 10670 240
rect 10604 12 10620 228
rect 10654 12 10670 228
rect 10604 0 10670 12
rect 10740 228 10806 240
rect 10740 12 10756 228
rect 10790 12 10806 228
rect 10740 0 10806 12
rect 10876 228 10942 240
rect 10876 12 10892 228
rect 10926 12 10942 228
rect 10876 0 10942 12
rect 11012 228 11078 240
rect 11012 12 11028 228
rect 11062 12 11078 228
rect 11012 0 11078 12
rect 11148 228 11214 240
rect 11148 12 11164 228
rect 11198 12 11214 228
rect 11148 0 11214 12
rect 11284 228 11350 240
rect 11284 12 11300 228
rect 11334 12 11350 228
rect 11284 0 11350 12
rect 11420 228 11486 240
rect 11420 12 11436 228
rect 11470 12 11486 228
rect 11420 0 11486 12
rect 11556 228 11622 240
rect 11556 12 11572 228
rect 11606 12 11622 228
rect 11556 0 11622 12
rect 11692 228 11758 240
rect 11692 12 11708 228
rect 11742 12 11758 228
rect 11692 0 11758 12
rect 11828 228 11894 240
rect 11828 12 11844 228
rect 11878 12 11894 228
rect 11828 0 11894 12
rect 11964 228 12030 240
rect 11964 12 11980 228
rect 12014 12 12030 228
rect 11964 0 12030 12
rect 12100 228 12166 240
rect 12100 12 12116 228
rect 12150 12 12166 228
rect 12100 0 12166 12
rect 12236 228 12302 240
rect 12236 12 12252 228
rect 12286 12 12302 228
rect 12236 0 12302 12
rect 12372 228 12438 240
rect 12372 12 12388 228
rect 12422 12 12438 228
rect 12372 0 12438 12
rect 12508 228 12574 240
rect 12508 12 12524 228
rect 12558 12 12574 228
rect 12508 0 12574 12
rect 12644 228 12710 240
rect 12644 12 12660 228
rect 12694 12 12710 228
rect 12644 0 12710 12
rect 12780 228 12846 240
rect 12780 12 12796 228
rect 12830 12 12846 228
rect 12780 0 12846 12
rect 12916 228 12982 240
rect 12916 12 12932 228
rect 12966 12 12982 228
rect 12916 0 12982 12
rect 13052 228 13118 240
rect 13052 12 13068 228
rect 13102 12 13118 228
rect 13052 0 13118 12
rect 13188 228 13254 240
rect 13188 12 13204 228
rect 13238 12 13254 228
rect 13188 0 13254 12
rect 13324 228 13390 240
rect 13324 12 13340 228
rect 13374 12 13390 228
rect 13324 0 13390 12
rect 13460 228 13526 240
rect 13460 12 13476 228
rect 13510 12 13526 228
rect 13460 0 13526 12
rect 13596 228 13662 240
rect 13596 12 13612 228
rect 13646 12 13662 228
rect 13596 0 13662 12
rect 13732 228 13798 240
rect 13732 12 13748 228
rect 13782 12 13798 228
rect 13732 0 13798 12
rect 13868 228 13934 240
rect 13868 12 13884 228
rect 13918 12 13934 228
rect 13868 0 13934 12
rect 14004 228 14066 240
rect 14004 12 14020 228
rect 14054 12 14066 228
rect 14004 0 14066 12
<< pdiffc >>
rect 12 12 46 228
rect 148 12 182 228
rect 284 12 318 228
rect 420 12 454 228
rect 556 12 590 228
rect 692 12 726 228
rect 828 12 862 228
rect 964 12 998 228
rect 1100 12 1134 228
rect 1236 12 1270 228
rect 1372 12 1406 228
rect 1508 12 1542 228
rect 1644 12 1678 228
rect 1780 12 1814 228
rect 1916 12 1950 228
rect 2052 12 2086 228
rect 2188 12 2222 228
rect 2324 12 2358 228
rect 2460 12 2494 228
rect 2596 12 2630 228
rect 2732 12 2766 228
rect 2868 12 2902 228
rect 3004 12 3038 228
rect 3140 12 3174 228
rect 3276 12 3310 228
rect 3412 12 3446 228
rect 3548 12 3582 228
rect 3684 12 3718 228
rect 3820 12 3854 228
rect 3956 12 3990 228
rect 4092 12 4126 228
rect 4228 12 4262 228
rect 4364 12 4398 228
rect 4500 12 4534 228
rect 4636 12 4670 228
rect 4772 12 4806 228
rect 4908 12 4942 228
rect 5044 12 5078 228
rect 5180 12 5214 228
rect 5316 12 5350 228
rect 5452 12 5486 228
rect 5588 12 5622 228
rect 5724 12 5758 228
rect 5860 12 5894 228
rect 5996 12 6030 228
rect 6132 12 6166 228
rect 6268 12 6302 228
rect 6404 12 6438 228
rect 6540 12 6574 228
rect 6676 12 6710 228
rect 6812 12 6846 228
rect 6948 12 6982 228
rect 7084 12 7118 228
rect 7220 12 7254 228
rect 7356 12 7390 228
rect 7492 12 7526 228
rect 7628 12 7662 228
rect 7764 12 7798 228
rect 7900 12 7934 228
rect 8036 12 8070 228
rect 8172 12 8206 228
rect 8308 12 8342 228
rect 8444 12 8478 228
rect 8580 12 8614 228
rect 8716 12 8750 228
rect 8852 12 8886 228
rect 8988 12 9022 228
rect 9124 12 9158 228
rect 9260 12 9294 228
rect 9396 12 9430 228
rect 9532 12 9566 228
rect 9668 12 9702 228
rect 9804 12 9838 228
rect 9940 12 9974 228
rect 10076 12 10110 228
rect 10212 12 10246 228
rect 10348 12 10382 228
rect 10484 12 10518 228
rect 10620 12 10654 228
rect 10756 12 10790 228
rect 10892 12 10926 228
rect 11028 12 11062 228
rect 11164 12 11198 228
rect 11300 12 11334 228
rect 11436 12 11470 228
rect 11572 12 11606 228
rect 11708 12 11742 228
rect 11844 12 11878 228
rect 11980 12 12014 228
rect 12116 12 12150 228
rect 12252 12 12286 228
rect 12388 12 12422 228
rect 12524 12 12558 228
rect 12660 12 12694 228
rect 12796 12 12830 228
rect 12932 12 12966 228
rect 13068 12 13102 228
rect 13204 12 13238 228
rect 13340 12 13374 228
rect 13476 12 13510 228
rect 13612 12 13646 228
rect 13748 12 13782 228
rect 13884 12 13918 228
rect 14020 12 14054 228
<< poly >>
rect 62 240 132 362
rect 198 240 268 362
rect 334 240 404 362
rect 470 240 540 362
rect 606 240 676 362
rect 742 240 812 362
rect 878 240 948 362
rect 1014 240 1084 362
rect 1150 240 1220 362
rect 1286 240 1356 362
rect 1422 240 1492 362
rect 1558 240 1628 362
rect 1694 240 1764 362
rect 1830 240 1900 362
rect 1966 240 2036 362
rect 2102 240 2172 362
rect 2238 240 2308 362
rect 2374 240 2444 362
rect 2510 240 2580 362
rect 2646 240 2716 362
rect 2782 240 2852 362
rect 2918 240 2988 362
rect 3054 240 3124 362
rect 3190 240 3260 362
rect 3326 240 3396 362
rect 3462 240 3532 362
rect 3598 240 3668 362
rect 3734 240 3804 362
rect 3870 240 3940 362
rect 4006 240 4076 362
rect 4142 240 4212 362
rect 4278 240 4348 362
rect 4414 240 4484 362
rect 4550 240 4620 362
rect 4686 240 4756 362
rect 4822 240 4892 362
rect 4958 240 5028 362
rect 5094 240 5164 362
rect 5230 240 5300 362
rect 5366 240 5436 362
rect 5502 240 5572 362
rect 5638 240 5708 362
rect 5774 240 5844 362
rect 5910 240 5980 362
rect 6046 240 6116 362
rect 6182 240 6252 362
rect 6318 240 6388 362
rect 6454 240 6524 362
rect 6590 240 6660 362
rect 6726 240 6796 362
rect 6862 240 6932 266
rect 6998 240 7068 362
rect 7134 240 7204 266
rect 7270 240 7340 362
rect 7406 240 7476 362
rect 7542 240 7612 362
rect 7678 240 7748 362
rect 7814 240 7884 362
rect 7950 240 8020 362
rect 8086 240 8156 362
rect 8222 240 8292 362
rect 8358 240 8428 362
rect 8494 240 8564 362
rect 8630 240 8700 362
rect 8766 240 8836 362
rect 8902 240 8972 362
rect 9038 240 9108 362
rect 9174 240 9244 362
rect 9310 240 9380 362
rect 9446 240 9516 362
rect 9582 240 9652 362
rect 9718 240 9788 362
rect 9854 240 9924 362
rect 9990 240 10060 362
rect 10126 240 10196 362
rect 10262 240 10332 362
rect 10398 240 10468 362
rect 10534 240 10604 362
rect 10670 240 10740 362
rect 10806 240 10876 362
rect 10942 240 11012 362
rect 11078 240 11148 362
rect 11214 240 11284 362
rect 11350 240 11420 362
rect 11486 240 11556 362
rect 11622 240 11692 362
rect 11758 240 11828 362
rect 11894 240 11964 362
rect 12030 240 12100 362
rect 12166 240 12236 362
rect 12302 240 12372 362
rect 12438 240 12508 362
rect 12574 240 12644 362
rect 12710 240 12780 362
rect 12846 240 12916 362
rect 12982 240 13052 362
rect 13118 240 13188 362
rect 13254 240 13324 362
rect 13390 240 13460 362
rect 13526 240 13596 362
rect 13662 240 13732 362
rect 13798 240 13868 362
rect 13934 240 14004 362
rect 62 -26 132 0
rect 198 -26 268 0
rect 334 -26 404 0
rect 470 -26 540 0
rect 606 -26 676 0
rect 742 -26 812 0
rect 878 -26 948 0
rect 1014 -26 1084 0
rect 1150 -26 1220 0
rect 1286 -26 1356 0
rect 1422 -26 1492 0
rect 1558 -26 1628 0
rect 1694 -26 1764 0
rect 1830 -26 1900 0
rect 1966 -26 2036 0
rect 2102 -26 2172 0
rect 2238 -26 2308 0
rect 2374 -26 2444 0
rect 2510 -26 2580 0
rect 2646 -26 2716 0
rect 2782 -26 2852 0
rect 2918 -26 2988 0
rect 3054 -26 3124 0
rect 3190 -26 3260 0
rect 3326 -26 3396 0
rect 3462 -26 3532 0
rect 3598 -26 3668 0
rect 3734 -26 3804 0
rect 3870 -26 3940 0
rect 4006 -26 4076 0
rect 4142 -26 4212 0
rect 4278 -26 4348 0
rect 4414 -26 4484 0
rect 4550 -26 4620 0
rect 4686 -26 4756 0
rect 4822 -26 4892 0
rect 4958 -26 5028 0
rect 5094 -26 5164 0
rect 5230 -26 5300 0
rect 5366 -26 5436 0
rect 5502 -26 5572 0
rect 5638 -26 5708 0
rect 5774 -26 5844 0
rect 5910 -26 5980 0
rect 6046 -26 6116 0
rect 6182 -26 6252 0
rect 6318 -26 6388 0
rect 6454 -26 6524 0
rect 6590 -26 6660 0
rect 6726 -26 6796 0
rect 6862 -47 6932 0
rect 6998 -26 7068 0
rect 6862 -81 6880 -47
rect 6914 -81 6932 -47
rect 6862 -97 6932 -81
rect 7134 -47 7204 0
rect 7270 -26 7340 0
rect 7406 -26 7476 0
rect 7542 -26 7612 0
rect 7678 -26 7748 0
rect 7814 -26 7884 0
rect 7950 -26 8020 0
rect 8086 -26 8156 0
rect 8222 -26 8292 0
rect 8358 -26 8428 0
rect 8494 -26 8564 0
rect 8630 -26 8700 0
rect 8766 -26 8836 0
rect 8902 -26 8972 0
rect 9038 -26 9108 0
rect 9174 -26 9244 0
rect 9310 -26 9380 0
rect 9446 -26 9516 0
rect 9582 -26 9652 0
rect 9718 -26 9788 0
rect 9854 -26 9924 0
rect 9990 -26 10060 0
rect 10126 -26 10196 0
rect 10262 -26 10332 0
rect 10398 -26 10468 0
rect 10534 -26 10604 0
rect 10670 -26 10740 0
rect 10806 -26 10876 0
rect 10942 -26 11012 0
rect 11078 -26 11148 0
rect 11214 -26 11284 0
rect 11350 -26 11420 0
rect 11486 -26 11556 0
rect 11622 -26 11692 0
rect 11758 -26 11828 0
rect 11894 -26 11964 0
rect 12030 -26 12100 0
rect 12166 -26 12236 0
rect 12302 -26 12372 0
rect 12438 -26 12508 0
rect 12574 -26 12644 0
rect 12710 -26 12780 0
rect 12846 -26 12916 0
rect 12982 -26 13052 0
rect 13118 -26 13188 0
rect 13254 -26 13324 0
rect 13390 -26 13460 0
rect 13526 -26 13596 0
rect 13662 -26 13732 0
rect 13798 -26 13868 0
rect 13934 -26 14004 0
rect 7134 -81 7152 -47
rect 7186 -81 7204 -47
rect 7134 -97 7204 -81
<< polycont >>
rect 6880 -81 6914 -47
rect 7152 -81 7186 -47
<< locali >>
rect 12 228 46 244
rect 12 -4 46 12
rect 148 228 182 244
rect 148 -4 182 12
rect 284 228 318 244
rect 284 -4 318 12
rect 420 228 454 244
rect 420 -4 454 12
rect 556 228 590 244
rect 556 -4 590 12
rect 692 228 726 244
rect 692 -4 726 12
rect 828 228 862 244
rect 828 -4 862 12
rect 964 228 998 244
rect 964 -4 998 12
rect 1100 228 1134 244
rect 1100 -4 1134 12
rect 1236 228 1270 244
rect 1236 -4 1270 12
rect 1372 228 1406 244
rect 1372 -4 1406 12
rect 1508 228 1542 244
rect 1508 -4 1542 12
rect 1644 228 1678 244
rect 1644 -4 1678 12
rect 1780 228 1814 244
rect 1780 -4 1814 12
rect 1916 228 1950 244
rect 1916 -4 1950 12
rect 2052 228 2086 244
rect 2052 -4 2086 12
rect 2188 228 2222 244
rect 2188 -4 2222 12
rect 2324 228 2358 244
rect 2324 -4 2358 12
rect 2460 228 2494 244
rect 2460 -4 2494 12
rect 2596 228 2630 244
rect 2596 -4 2630 12
rect 2732 228 2766 244
rect 2732 -4 2766 12
rect 2868 228 2902 244
rect 2868 -4 2902 12
rect 3004 228 3038 244
rect 3004 -4 3038 12
rect 3140 228 3174 244
rect 3140 -4 3174 12
rect 3276 228 3310 244
rect 3276 -4 3310 12
rect 3412 228 3446 244
rect 3412 -4 3446 12
rect 3548 228 3582 244
rect 3548 -4 3582 12
rect 3684 228 3718 244
rect 3684 -4 3718 12
rect 3820 228 3854 244
rect 3820 -4 3854 12
rect 3956 228 3990 244
rect 3956 -4 3990 12
rect 4092 228 4126 244
rect 4092 -4 4126 12
rect 4228 228 4262 244
rect 4228 -4 4262 12
rect 4364 228 4398 244
rect 4364 -4 4398 12
rect 4500 228 4534 244
rect 4500 -4 4534 12
rect 4636 228 4670 244
rect 4636 -4 4670 12
rect 4772 228 4806 244
rect 4772 -4 4806 12
rect 4908 228 4942 244
rect 4908 -4 4942 12
rect 5044 228 5078 244
rect 5044 -4 5078 12
rect 5180 228 5214 244
rect 5180 -4 5214 12
rect 5316 228 5350 244
rect 5316 -4 5350 12
rect 5452 228 5486 244
rect 5452 -4 5486 12
rect 5588 228 5622 244
rect 5588 -4 5622 12
rect 5724 228 5758 244
rect 5724 -4 5758 12
rect 5860 228 5894 244
rect 5860 -4 5894 12
rect 5996 228 6030 244
rect 5996 -4 6030 12
rect 6132 228 6166 244
rect 6132 -4 6166 12
rect 6268 228 6302 244
rect 6268 -4 6302 12
rect 6404 228 6438 244
rect 6404 -4 6438 12
rect 6540 228 6574 244
rect 6540 -4 6574 12
rect 6676 228 6710 244
rect 6676 -4 6710 12
rect 6812 228 6846 244
rect 6812 -4 6846 12
rect 6948 228 6982 244
rect 6948 -4 6982 12
rect 7084 228 7118 244
rect 7084 -4 7118 12
rect 7220 228 7254 244
rect 7220 -4 7254 12
rect 7356 228 7390 244
rect 7356 -4 7390 12
rect 7492 228 7526 244
rect 7492 -4 7526 12
rect 7628 228 7662 244
rect 7628 -4 7662 12
rect 7764 228 7798 244
rect 7764 -4 7798 12
rect 7900 228 7934 244
rect 7900 -4 7934 12
rect 8036 228 8070 244
rect 8036 -4 8070 12
rect 8172 228 8206 244
rect 8172 -4 8206 12
rect 8308 228 8342 244
rect 8308 -4 8342 12
rect 8444 228 8478 244
rect 8444 -4 8478 12
rect 8580 228 8614 244
rect 8580 -4 8614 12
rect 8716 228 8750 244
rect 8716 -4 8750 12
rect 8852 228 8886 244
rect 8852 -4 8886 12
rect 8988 228 9022 244
rect 8988 -4 9022 12
rect 9124 228 9158 244
rect 9124 -4 9158 12
rect 9260 228 9294 244
rect 9260 -4 9294 12
rect 9396 228 9430 244
rect 9396 -4 9430 12
rect 9532 228 9566 244
rect 9532 -4 9566 12
rect 9668 228 9702 244
rect 9668 -4 9702 12
rect 9804 228 9838 244
rect 9804 -4 9838 12
rect 9940 228 9974 244
rect 9940 -4 9974 12
rect 10076 228 10110 244
rect 10076 -4 10110 12
rect 10212 228 10246 244
rect 10212 -4 10246 12
rect 10348 228 10382 244
rect 10348 -4 10382 12
rect 10484 228 10518 244
rect 10484 -4 10518 12
rect 10620 228 10654 244
rect 10620 -4 10654 12
rect 10756 228 10790 244
rect 10756 -4 10790 12
rect 10892 228 10926 244
rect 10892 -4 10926 12
rect 11028 228 11062 244
rect 11028 -4 11062 12
rect 11164 228 11198 244
rect 11164 -4 11198 12
rect 11300 228 11334 244
rect 11300 -4 11334 12
rect 11436 228 11470 244
rect 11436 -4 11470 12
rect 11572 228 11606 244
rect 11572 -4 11606 12
rect 11708 228 11742 244
rect 11708 -4 11742 12
rect 11844 228 11878 244
rect 11844 -4 11878 12
rect 11980 228 12014 244
rect 11980 -4 12014 12
rect 12116 228 12150 244
rect 12116 -4 12150 12
rect 12252 228 12286 244
rect 12252 -4 12286 12
rect 12388 228 12422 244
rect 12388 -4 12422 12
rect 12524 228 12558 244
rect 12524 -4 12558 12
rect 12660 228 12694 244
rect 12660 -4 12694 12
rect 12796 228 12830 244
rect 12796 -4 12830 12
rect 12932 228 12966 244
rect 12932 -4 12966 12
rect 13068 228 13102 244
rect 13068 -4 13102 12
rect 13204 228 13238 244
rect 13204 -4 13238 12
rect 13340 228 13374 244
rect 13340 -4 13374 12
rect 13476 228 13510 244
rect 13476 -4 13510 12
rect 13612 228 13646 244
rect 13612 -4 13646 12
rect 13748 228 13782 244
rect 13748 -4 13782 12
rect 13884 228 13918 244
rect 13884 -4 13918 12
rect 14020 228 14054 244
rect 14020 -4 14054 12
rect 6864 -81 6880 -47
rect 6914 -81 6948 -47
rect 6982 -81 7152 -47
rect 7186 -81 7202 -47
<< viali >>
rect 12 12 46 228
rect 148 12 182 228
rect 284 12 318 228
rect 420 12 454 228
rect 556 12 590 228
rect 692 12 726 228
rect 828 12 862 228
rect 964 12 998 228
rect 1100 12 1134 228
rect 1236 12 1270 228
rect 1372 12 1406 228
rect 1508 12 1542 228
rect 1644 12 1678 228
rect 1780 12 1814 228
rect 1916 12 1950 228
rect 2052 12 2086 228
rect 2188 12 2222 228
rect 2324 12 2358 228
rect 2460 12 2494 228
rect 2596 12 2630 228
rect 2732 12 2766 228
rect 2868 12 2902 228
rect 3004 12 3038 228
rect 3140 12 3174 228
rect 3276 12 3310 228
rect 3412 12 3446 228
rect 3548 12 3582 228
rect 3684 12 3718 228
rect 3820 12 3854 228
rect 3956 12 3990 228
rect 4092 12 4126 228
rect 4228 12 4262 228
rect 4364 12 4398 228
rect 4500 12 4534 228
rect 4636 12 4670 228
rect 4772 12 4806 228
rect 4908 12 4942 228
rect 5044 12 5078 228
rect 5180 12 5214 228
rect 5316 12 5350 228
rect 5452 12 5486 228
rect 5588 12 5622 228
rect 5724 12 5758 228
rect 5860 12 5894 228
rect 5996 12 6030 228
rect 6132 12 6166 228
rect 6268 12 6302 228
rect 6404 12 6438 228
rect 6540 12 6574 228
rect 6676 12 6710 228
rect 6812 12 6846 228
rect 6948 12 6982 228
rect 7084 12 7118 228
rect 7220 12 7254 228
rect 7356 12 7390 228
rect 7492 12 7526 228
rect 7628 12 7662 228
rect 7764 12 7798 228
rect 7900 12 7934 228
rect 8036 12 8070 228
rect 8172 12 8206 228
rect 8308 12 8342 228
rect 8444 12 8478 228
rect 8580 12 8614 228
rect 8716 12 8750 228
rect 8852 12 8886 228
rect 8988 12 9022 228
rect 9124 12 9158 228
rect 9260 12 9294 228
rect 9396 12 9430 228
rect 9532 12 9566 228
rect 9668 12 9702 228
rect 9804 12 9838 228
rect 9940 12 9974 228
rect 10076 12 10110 228
rect 10212 12 10246 228
rect 10348 12 10382 228
rect 10484 12 10518 228
rect 10620 12 10654 228
rect 10756 12 10790 228
rect 10892 12 10926 228
rect 11028 12 11062 228
rect 11164 12 11198 228
rect 11300 12 11334 228
rect 11436 12 11470 228
rect 11572 12 11606 228
rect 11708 12 11742 228
rect 11844 12 11878 228
rect 11980 12 12014 228
rect 12116 12 12150 228
rect 12252 12 12286 228
rect 12388 12 12422 228
rect 12524 12 12558 228
rect 12660 12 12694 228
rect 12796 12 12830 228
rect 12932 12 12966 228
rect 13068 12 13102 228
rect 13204 12 13238 228
rect 13340 12 13374 228
rect 13476 12 13510 228
rect 13612 12 13646 228
rect 13748 12 13782 228
rect 13884 12 13918 228
rect 14020 12 14054 228
rect 6948 -81 6982 -47
<< metal1 >>
rect 6 228 52 335
rect 6 12 12 228
rect 46 12 52 228
rect 6 0 52 12
rect 142 228 188 240
rect 142 12 148 228
rect 182 12 188 228
rect 142 -170 188 12
rect 278 228 324 335
rect 278 12 284 228
rect 318 12 324 228
rect 278 0 324 12
rect 414 228 460 240
rect 414 12 420 228
rect 454 12 460 228
rect 414 -170 460 12
rect 550 228 596 335
rect 550 12 556 228
rect 590 12 596 228
rect 550 0 596 12
rect 686 228 732 240
rect 686 12 692 228
rect 726 12 732 228
rect 686 -170 732 12
rect 822 228 868 335
rect 822 12 828 228
rect 862 12 868 228
rect 822 0 868 12
rect 958 228 1004 240
rect 958 12 964 228
rect 998 12 1004 228
rect 958 -170 1004 12
rect 1094 228 1140 335
rect 1094 12 1100 228
rect 1134 12 1140 228
rect 1094 0 1140 12
rect 1230 228 1276 240
rect 1230 12 1236 228
rect 1270 12 1276 228
rect 1230 -170 1276 12
rect 1366 228 1412 335
rect 1366 12 1372 228
rect 1406 12 1412 228
rect 1366 0 1412 12
rect 1502 228 1548 240
rect 1502 12 1508 228
rect 1542 12 1548 228
rect 1502 -170 1548 12
rect 1638 228 1684 335
rect 1638 12 1644 228
rect 1678 12 1684 228
rect 1638 0 1684 12
rect 1774 228 1820 240
rect 1774 12 1780 228
rect 1814 12 1820 228
rect 1774 -170 1820 12
rect 1910 228 1956 335
rect 1910 12 1916 228
rect 1950 12 1956 228
rect 1910 0 1956 12
rect 2046 228 2092 240
rect 2046 12 2052 228
rect 2086 12 2092 228
rect 2046 -170 2092 12
rect 2182 228 2228 335
rect 2182 12 2188 228
rect 2222 12 2228 228
rect 2182 0 2228 12
rect 2318 228 2364 240
rect 2318 12 2324 228
rect 2358 12 2364 228
rect 2318 -170 2364 12
rect 2454 228 2500 335
rect 2454 12 2460 228
rect 2494 12 2500 228
rect 2454 0 2500 12
rect 2590 228 2636 240
rect 2590 12 2596 228
rect 2630 12 2636 228
rect 2590 -170 2636 12
rect 2726 228 2772 335
rect 2726 12 2732 228
rect 2766 12 2772 228
rect 2726 0 2772 12
rect 2862 228 2908 240
rect 2862 12 2868 228
rect 2902 12 2908 228
rect 2862 -170 2908 12
rect 2998 228 3044 335
rect 2998 12 3004 228
rect 3038 12 3044 228
rect 2998 0 3044 12
rect 3134 228 3180 240
rect 3134 12 3140 228
rect 3174 12 3180 228
rect 3134 -170 3180 12
rect 3270 228 3316 335
rect 3270 12 3276 228
rect 3310 12 3316 228
rect 3270 0 3316 12
rect 3406 228 3452 240
rect 3406 12 3412 228
rect 3446 12 3452 228
rect 3406 -170 3452 12
rect 3542 228 3588 335
rect 3542 12 3548 228
rect 3582 12 3588 228
rect 3542 0 3588 12
rect 3678 228 3724 240
rect 3678 12 3684 228
rect 3718 12 3724 228
rect 3678 -170 3724 12
rect 3814 228 3860 335
rect 3814 12 3820 228
rect 3854 12 3860 228
rect 3814 0 3860 12
rect 3950 228 3996 240
rect 3950 12 3956 228
rect 3990 12 3996 228
rect 3950 -170 3996 12
rect 4086 228 4132 335
rect 4086 12 4092 228
rect 4126 12 4132 228
rect 4086 0 4132 12
rect 4222 228 4268 240
rect 4222 12 4228 228
rect 4262 12 4268 228
rect 4222 -170 4268 12
rect 4358 228 4404 335
rect 4358 12 4364 228
rect 4398 12 4404 228
rect 4358 0 4404 12
rect 4494 228 4540 240
rect 4494 12 4500 228
rect 4534 12 4540 228
rect 4494 -170 4540 12
rect 4630 228 4676 335
rect 4630 12 4636 228
rect 4670 12 4676 228
rect 4630 0 4676 12
rect 4766 228 4812 240
rect 4766 12 4772 228
rect 4806 12 4812 228
rect 4766 -170 4812 12
rect 4902 228 4948 335
rect 4902 12 4908 228
rect 4942 12 4948 228
rect 4902 0 4948 12
rect 5038 228 5084 240
rect 5038 12 5044 228
rect 5078 12 5084 228
rect 5038 -170 5084 12
rect 5174 228 5220 335
rect 5174 12 5180 228
rect 5214 12 5220 228
rect 5174 0 5220 12
rect 5310 228 5356 240
rect 5310 12 5316 228
rect 5350 12 5356 228
rect 5310 -170 5356 12
rect 5446 228 5492 335
rect 5446 12 5452 228
rect 5486 12 5492 228
rect 5446 0 5492 12
rect 5582 228 5628 240
rect 5582 12 5588 228
rect 5622 12 5628 228
rect 5582 -170 5628 12
rect 5718 228 5764 335
rect 5718 12 5724 228
rect 5758 12 5764 228
rect 5718 0 5764 12
rect 5854 228 5900 240
rect 5854 12 5860 228
rect 5894 12 5900 228
rect 5854 -170 5900 12
rect 5990 228 6036 335
rect 5990 12 5996 228
rect 6030 12 6036 228
rect 5990 0 6036 12
rect 6126 228 6172 240
rect 6126 12 6132 228
rect 6166 12 6172 228
rect 6126 -170 6172 12
rect 6262 228 6308 335
rect 6262 12 6268 228
rect 6302 12 6308 228
rect 6262 0 6308 12
rect 6398 228 6444 240
rect 6398 12 6404 228
rect 6438 12 6444 228
rect 6398 -170 6444 12
rect 6534 228 6580 335
rect 6534 12 6540 228
rect 6574 12 6580 228
rect 6534 0 6580 12
rect 6670 228 6716 240
rect 6670 12 6676 228
rect 6710 12 6716 228
rect 6670 -170 6716 12
rect 6806 228 6852 335
rect 6806 12 6812 228
rect 6846 12 6852 228
rect 6806 0 6852 12
rect 6942 228 6988 240
rect 6942 12 6948 228
rect 6982 12 6988 228
rect 6942 -47 6988 12
rect 7078 228 7124 240
rect 7078 12 7084 228
rect 7118 12 7124 228
rect 7078 -28 7124 12
rect 7214 228 7260 335
rect 7214 12 7220 228
rect 7254 12 7260 228
rect 7214 0 7260 12
rect 7350 228 7396 240
rect 7350 12 7356 228
rect 7390 12 7396 228
rect 6942 -81 6948 -47
rect 6982 -81 6988 -47
rect 6942 -170 6988 -81
rect 7069 -34 7133 -28
rect 7069 -86 7075 -34
rect 7127 -86 7133 -34
rect 7069 -92 7133 -86
rect 7350 -170 7396 12
rect 7486 228 7532 335
rect 7486 12 7492 228
rect 7526 12 7532 228
rect 7486 0 7532 12
rect 7622 228 7668 240
rect 7622 12 7628 228
rect 7662 12 7668 228
rect 7622 -170 7668 12
rect 7758 228 7804 335
rect 7758 12 7764 228
rect 7798 12 7804 228
rect 7758 0 7804 12
rect 7894 228 7940 240
rect 7894 12 7900 228
rect 7934 12 7940 228
rect 7894 -170 7940 12
rect 8030 228 8076 335
rect 8030 12 8036 228
rect 8070 12 8076 228
rect 8030 0 8076 12
rect 8166 228 8212 240
rect 8166 12 8172 228
rect 8206 12 8212 228
rect 8166 -170 8212 12
rect 8302 228 8348 335
rect 8302 12 8308 228
rect 8342 12 8348 228
rect 8302 0 8348 12
rect 8438 228 8484 240
rect 8438 12 8444 228
rect 8478 12 8484 228
rect 8438 -170 8484 12
rect 8574 228 8620 335
rect 8574 12 8580 228
rect 8614 12 8620 228
rect 8574 0 8620 12
rect 8710 228 8756 240
rect 8710 12 8716 228
rect 8750 12 8756 228
rect 8710 -170 8756 12
rect 8846 228 8892 335
rect 8846 12 8852 228
rect 8886 12 8892 228
rect 8846 0 8892 12
rect 8982 228 9028 240
rect 8982 12 8988 228
rect 9022 12 9028 228
rect 8982 -170 9028 12
rect 9118 228 9164 335
rect 9118 12 9124 228
rect 9158 12 9164 228
rect 9118 0 9164 12
rect 9254 228 9300 240
rect 9254 12 9260 228
rect 9294 12 9300 228
rect 9254 -170 9300 12
rect 9390 228 9436 335
rect 9390 12 9396 228
rect 9430 12 9436 228
rect 9390 0 9436 12
rect 9526 228 9572 240
rect 9526 12 9532 228
rect 9566 12 9572 228
rect 9526 -170 9572 12
rect 9662 228 9708 335
rect 9662 12 9668 228
rect 9702 12 9708 228
rect 9662 0 9708 12
rect 9798 228 9844 240
rect 9798 12 9804 228
rect 9838 12 9844 228
rect 9798 -170 9844 12
rect 9934 228 9980 335
rect 9934 12 9940 228
rect 9974 12 9980 228
rect 9934 0 9980 12
rect 10070 228 10116 240
rect 10070 12 10076 228
rect 10110 12 10116 228
rect 10070 -170 10116 12
rect 10206 228 10252 335
rect 10206 12 10212 228
rect 10246 12 10252 228
rect 10206 0 10252 12
rect 10342 228 10388 240
rect 10342 12 10348 228
rect 10382 12 10388 228
rect 10342 -170 10388 12
rect 10478 228 10524 335
rect 10478 12 10484 228
rect 10518 12 10524 228
rect 10478 0 10524 12
rect 10614 228 10660 240
rect 10614 12 10620 228
rect 10654 12 10660 228
rect 10614 -170 10660 12
rect 10750 228 10796 335
rect 10750 12 10756 228
rect 10790 12 10796 228
rect 10750 0 10796 12
rect 10886 228 10932 240
rect 10886 12 10892 228
rect 10926 12 10932 228
rect 10886 -170 10932 12
rect 11022 228 11068 335
rect 11022 12 11028 228
rect 11062 12 11068 228
rect 11022 0 11068 12
rect 11158 228 11204 240
rect 11158 12 11164 228
rect 11198 12 11204 228
rect 11158 -170 11204 12
rect 11294 228 11340 335
rect 11294 12 11300 228
rect 11334 12 11340 228
rect 11294 0 11340 12
rect 11430 228 11476 240
rect 11430 12 11436 228
rect 11470 12 11476 228
rect 11430 -170 11476 12
rect 11566 228 11612 335
rect 11566 12 11572 228
rect 11606 12 11612 228
rect 11566 0 11612 12
rect 11702 228 11748 240
rect 11702 12 11708 228
rect 11742 12 11748 228
rect 11702 -170 11748 12
rect 11838 228 11884 335
rect 11838 12 11844 228
rect 11878 12 11884 228
rect 11838 0 11884 12
rect 11974 228 12020 240
rect 11974 12 11980 228
rect 12014 12 12020 228
rect 11974 -170 12020 12
rect 12110 228 12156 335
rect 12110 12 12116 228
rect 12150 12 12156 228
rect 12110 0 12156 12
rect 12246 228 12292 240
rect 12246 12 12252 228
rect 12286 12 12292 228
rect 12246 -170 12292 12
rect 12382 228 12428 335
rect 12382 12 12388 228
rect 12422 12 12428 228
rect 12382 0 12428 12
rect 12518 228 12564 240
rect 12518 12 12524 228
rect 12558 12 12564 228
rect 12518 -170 12564 12
rect 12654 228 12700 335
rect 12654 12 12660 228
rect 12694 12 12700 228
rect 12654 0 12700 12
rect 12790 228 12836 240
rect 12790 12 12796 228
rect 12830 12 12836 228
rect 12790 -170 12836 12
rect 12926 228 12972 335
rect 12926 12 12932 228
rect 12966 12 12972 228
rect 12926 0 12972 12
rect 13062 228 13108 240
rect 13062 12 13068 228
rect 13102 12 13108 228
rect 13062 -170 13108 12
rect 13198 228 13244 335
rect 13198 12 13204 228
rect 13238 12 13244 228
rect 13198 0 13244 12
rect 13334 228 13380 240
rect 13334 12 13340 228
rect 13374 12 13380 228
rect 13334 -170 13380 12
rect 13470 228 13516 335
rect 13470 12 13476 228
rect 13510 12 13516 228
rect 13470 0 13516 12
rect 13606 228 13652 240
rect 13606 12 13612 228
rect 13646 12 13652 228
rect 13606 -170 13652 12
rect 13742 228 13788 335
rect 13742 12 13748 228
rect 13782 12 13788 228
rect 13742 0 13788 12
rect 13878 228 13924 240
rect 13878 12 13884 228
rect 13918 12 13924 228
rect 13878 -170 13924 12
rect 14014 228 14060 335
rect 14014 12 14020 228
rect 14054 12 14060 228
rect 14014 0 14060 12
<< via1 >>
rect 7075 -86 7127 -34
<< properties >>
string FIXED_BBOX -40 -170 14106 362
<< end >>
