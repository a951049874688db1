magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect 10392 17820 14884 18020
rect 8220 16140 14884 17820
rect 16572 16140 33770 18326
rect 2844 8828 7594 8838
rect 2004 8754 7824 8828
rect 8220 8754 33770 16140
rect 774 8744 33770 8754
rect -60 7838 33770 8744
rect -186 7828 33770 7838
rect -1020 6166 33770 7828
rect -1260 4726 33770 6166
rect -1260 2086 33790 4726
rect -1260 -1260 29432 2086
<< metal1 >>
rect 12759 14644 12823 14646
rect 9770 14584 10854 14644
rect 11730 14640 12823 14644
rect 11730 14588 12765 14640
rect 12817 14588 12823 14640
rect 11730 14584 12823 14588
rect 4122 7554 4186 7560
rect 4122 7502 4128 7554
rect 4180 7502 4186 7554
rect 4122 7496 4186 7502
rect 6252 7554 6316 7560
rect 6252 7502 6258 7554
rect 6310 7502 6316 7554
rect 6252 7496 6316 7502
rect 2052 7470 2116 7476
rect 2052 7418 2058 7470
rect 2110 7418 2116 7470
rect 2052 7412 2116 7418
rect 3548 7467 3612 7473
rect 3548 7415 3554 7467
rect 3606 7415 3612 7467
rect 3548 7409 3612 7415
rect 5648 7467 5712 7473
rect 5648 7415 5654 7467
rect 5706 7415 5712 7467
rect 5648 7409 5712 7415
rect 8452 7470 8516 7476
rect 8452 7418 8458 7470
rect 8510 7418 8516 7470
rect 8452 7412 8516 7418
rect 1448 7383 1512 7389
rect 1448 7331 1454 7383
rect 1506 7331 1512 7383
rect 1448 7325 1512 7331
rect 7748 7383 7812 7389
rect 7748 7331 7754 7383
rect 7806 7331 7812 7383
rect 7748 7325 7812 7331
rect 1268 7082 1332 7088
rect 1268 7030 1274 7082
rect 1326 7030 1332 7082
rect 1268 7024 1332 7030
rect 3368 7082 3432 7088
rect 3368 7030 3374 7082
rect 3426 7030 3432 7082
rect 3368 7024 3432 7030
rect 5468 7082 5532 7088
rect 5468 7030 5474 7082
rect 5526 7030 5532 7082
rect 5468 7024 5532 7030
rect 7568 7082 7632 7088
rect 7568 7030 7574 7082
rect 7626 7030 7632 7082
rect 7568 7024 7632 7030
rect 2232 6983 2296 6989
rect 2232 6931 2238 6983
rect 2290 6931 2296 6983
rect 2232 6925 2296 6931
rect 1092 6554 1156 6560
rect 1092 6502 1098 6554
rect 1150 6502 1156 6554
rect 1092 6496 1156 6502
rect 3162 6554 3226 6560
rect 3162 6502 3168 6554
rect 3220 6502 3226 6554
rect 3162 6496 3226 6502
rect 5292 6554 5356 6560
rect 5292 6502 5298 6554
rect 5350 6502 5356 6554
rect 5292 6496 5356 6502
rect 7362 6554 7426 6560
rect 7362 6502 7368 6554
rect 7420 6502 7426 6554
rect 7362 6496 7426 6502
rect 488 6467 552 6473
rect 488 6415 494 6467
rect 546 6415 552 6467
rect 488 6409 552 6415
rect 2588 6467 2652 6473
rect 2588 6415 2594 6467
rect 2646 6415 2652 6467
rect 2588 6409 2652 6415
rect 4688 6467 4752 6473
rect 4688 6415 4694 6467
rect 4746 6415 4752 6467
rect 4688 6409 4752 6415
rect 6788 6467 6852 6473
rect 6788 6415 6794 6467
rect 6846 6415 6852 6467
rect 6788 6409 6852 6415
rect 308 6082 372 6088
rect 308 6030 314 6082
rect 366 6030 372 6082
rect 308 6024 372 6030
rect 2408 6082 2472 6088
rect 2408 6030 2414 6082
rect 2466 6030 2472 6082
rect 2408 6024 2472 6030
rect 4508 6082 4572 6088
rect 4508 6030 4514 6082
rect 4566 6030 4572 6082
rect 4508 6024 4572 6030
rect 6608 6082 6672 6088
rect 6608 6030 6614 6082
rect 6666 6030 6672 6082
rect 6608 6024 6672 6030
rect 9770 5975 9816 14584
rect 11730 14498 11776 14584
rect 12759 14582 12823 14584
rect 14719 14640 14783 14646
rect 14719 14588 14725 14640
rect 14777 14588 14783 14640
rect 14719 14582 14783 14588
rect 15650 14584 16734 14644
rect 13693 14553 13757 14559
rect 13693 14501 13699 14553
rect 13751 14501 13757 14553
rect 13693 14495 13757 14501
rect 10338 6340 10402 6342
rect 12298 6340 12362 6342
rect 14258 6340 14322 6342
rect 9876 6336 10430 6340
rect 9876 6284 10344 6336
rect 10396 6284 10430 6336
rect 9876 6280 10430 6284
rect 11836 6336 12390 6340
rect 11836 6284 12304 6336
rect 12356 6284 12390 6336
rect 11836 6280 12390 6284
rect 13796 6336 14350 6340
rect 13796 6284 14264 6336
rect 14316 6284 14350 6336
rect 13796 6280 14350 6284
rect 10310 5975 10430 6280
rect 12270 5975 12390 6280
rect 14230 5975 14350 6280
rect 15650 5975 15696 14584
rect 17880 7058 17944 7064
rect 17880 7006 17886 7058
rect 17938 7006 17944 7058
rect 17880 7000 17944 7006
rect 16218 6340 16282 6342
rect 15756 6336 16310 6340
rect 15756 6284 16224 6336
rect 16276 6284 16310 6336
rect 15756 6280 16310 6284
rect 16190 5975 16310 6280
rect 22506 2262 22570 2268
rect 22506 2210 22512 2262
rect 22564 2210 22570 2262
rect 22506 2204 22570 2210
rect 600 0 700 80
<< via1 >>
rect 12765 14588 12817 14640
rect 4128 7502 4180 7554
rect 6258 7502 6310 7554
rect 2058 7418 2110 7470
rect 3554 7415 3606 7467
rect 5654 7415 5706 7467
rect 8458 7418 8510 7470
rect 1454 7331 1506 7383
rect 7754 7331 7806 7383
rect 1274 7030 1326 7082
rect 3374 7030 3426 7082
rect 5474 7030 5526 7082
rect 7574 7030 7626 7082
rect 2238 6931 2290 6983
rect 1098 6502 1150 6554
rect 3168 6502 3220 6554
rect 5298 6502 5350 6554
rect 7368 6502 7420 6554
rect 494 6415 546 6467
rect 2594 6415 2646 6467
rect 4694 6415 4746 6467
rect 6794 6415 6846 6467
rect 314 6030 366 6082
rect 2414 6030 2466 6082
rect 4514 6030 4566 6082
rect 6614 6030 6666 6082
rect 14725 14588 14777 14640
rect 13699 14501 13751 14553
rect 10344 6284 10396 6336
rect 12304 6284 12356 6336
rect 14264 6284 14316 6336
rect 17886 7006 17938 7058
rect 16224 6284 16276 6336
rect 22512 2210 22564 2262
<< metal2 >>
rect 12743 14642 12839 14662
rect 12743 14586 12763 14642
rect 12819 14586 12839 14642
rect 12743 14566 12839 14586
rect 14703 14642 14799 14662
rect 14703 14586 14723 14642
rect 14779 14586 14799 14642
rect 13677 14555 13773 14575
rect 14703 14566 14799 14586
rect 13677 14499 13697 14555
rect 13753 14499 13773 14555
rect 13677 14479 13773 14499
rect 32402 11624 32498 11644
rect 32402 11568 32422 11624
rect 32478 11568 32498 11624
rect 32402 11548 32498 11568
rect 4106 7556 4202 7576
rect 4106 7500 4126 7556
rect 4182 7500 4202 7556
rect 2036 7472 2132 7492
rect 2036 7416 2056 7472
rect 2112 7416 2132 7472
rect 1432 7385 1528 7405
rect 2036 7396 2132 7416
rect 3532 7469 3628 7489
rect 4106 7480 4202 7500
rect 6236 7556 6332 7576
rect 6236 7500 6256 7556
rect 6312 7500 6332 7556
rect 3532 7413 3552 7469
rect 3608 7413 3628 7469
rect 3532 7393 3628 7413
rect 5632 7469 5728 7489
rect 6236 7480 6332 7500
rect 5632 7413 5652 7469
rect 5708 7413 5728 7469
rect 5632 7393 5728 7413
rect 8436 7472 8532 7492
rect 8436 7416 8456 7472
rect 8512 7416 8532 7472
rect 1432 7329 1452 7385
rect 1508 7329 1528 7385
rect 1432 7309 1528 7329
rect 7732 7385 7828 7405
rect 8436 7396 8532 7416
rect 7732 7329 7752 7385
rect 7808 7329 7828 7385
rect 7732 7309 7828 7329
rect 1252 7084 1348 7104
rect 1252 7028 1272 7084
rect 1328 7028 1348 7084
rect 1252 7008 1348 7028
rect 3352 7084 3448 7104
rect 3352 7028 3372 7084
rect 3428 7028 3448 7084
rect 3352 7008 3448 7028
rect 5452 7084 5548 7104
rect 5452 7028 5472 7084
rect 5528 7028 5548 7084
rect 5452 7008 5548 7028
rect 7552 7084 7648 7104
rect 7552 7028 7572 7084
rect 7628 7028 7648 7084
rect 7552 7008 7648 7028
rect 17864 7060 17960 7080
rect 2216 6985 2312 7005
rect 2216 6929 2236 6985
rect 2292 6929 2312 6985
rect 17864 7004 17884 7060
rect 17940 7004 17960 7060
rect 17864 6984 17960 7004
rect 2216 6909 2312 6929
rect 1076 6556 1172 6576
rect 1076 6500 1096 6556
rect 1152 6500 1172 6556
rect 472 6469 568 6489
rect 1076 6480 1172 6500
rect 3146 6556 3242 6576
rect 3146 6500 3166 6556
rect 3222 6500 3242 6556
rect 472 6413 492 6469
rect 548 6413 568 6469
rect 472 6393 568 6413
rect 2572 6469 2668 6489
rect 3146 6480 3242 6500
rect 5276 6556 5372 6576
rect 5276 6500 5296 6556
rect 5352 6500 5372 6556
rect 2572 6413 2592 6469
rect 2648 6413 2668 6469
rect 2572 6393 2668 6413
rect 4672 6469 4768 6489
rect 5276 6480 5372 6500
rect 7346 6556 7442 6576
rect 7346 6500 7366 6556
rect 7422 6500 7442 6556
rect 4672 6413 4692 6469
rect 4748 6413 4768 6469
rect 4672 6393 4768 6413
rect 6772 6469 6868 6489
rect 7346 6480 7442 6500
rect 6772 6413 6792 6469
rect 6848 6413 6868 6469
rect 6772 6393 6868 6413
rect 10322 6338 10418 6358
rect 10322 6282 10342 6338
rect 10398 6282 10418 6338
rect 10322 6262 10418 6282
rect 12282 6338 12378 6358
rect 12282 6282 12302 6338
rect 12358 6282 12378 6338
rect 12282 6262 12378 6282
rect 14242 6338 14338 6358
rect 14242 6282 14262 6338
rect 14318 6282 14338 6338
rect 14242 6262 14338 6282
rect 16202 6338 16298 6358
rect 16202 6282 16222 6338
rect 16278 6282 16298 6338
rect 16202 6262 16298 6282
rect 292 6084 388 6104
rect 292 6028 312 6084
rect 368 6028 388 6084
rect 292 6008 388 6028
rect 2392 6084 2488 6104
rect 2392 6028 2412 6084
rect 2468 6028 2488 6084
rect 2392 6008 2488 6028
rect 4492 6084 4588 6104
rect 4492 6028 4512 6084
rect 4568 6028 4588 6084
rect 4492 6008 4588 6028
rect 6592 6084 6688 6104
rect 6592 6028 6612 6084
rect 6668 6028 6688 6084
rect 6592 6008 6688 6028
rect 2360 5414 32278 5506
rect 2360 5358 2412 5414
rect 2468 5358 3372 5414
rect 3428 5358 6612 5414
rect 6668 5358 7572 5414
rect 7628 5358 13544 5414
rect 13600 5358 18216 5414
rect 18272 5358 18416 5414
rect 18472 5358 18616 5414
rect 18672 5358 18816 5414
rect 18872 5358 19016 5414
rect 19072 5358 19216 5414
rect 19272 5358 19416 5414
rect 19472 5358 19616 5414
rect 19672 5358 19816 5414
rect 19872 5358 20016 5414
rect 20072 5358 20216 5414
rect 20272 5358 20416 5414
rect 20472 5358 20616 5414
rect 20672 5358 20816 5414
rect 20872 5358 21016 5414
rect 21072 5358 21216 5414
rect 21272 5358 21416 5414
rect 21472 5358 21616 5414
rect 21672 5358 21816 5414
rect 21872 5358 22016 5414
rect 22072 5358 22216 5414
rect 22272 5358 22416 5414
rect 22472 5358 22616 5414
rect 22672 5358 22816 5414
rect 22872 5358 23016 5414
rect 23072 5358 23216 5414
rect 23272 5358 23416 5414
rect 23472 5358 23616 5414
rect 23672 5358 23816 5414
rect 23872 5358 24016 5414
rect 24072 5358 24216 5414
rect 24272 5358 24416 5414
rect 24472 5358 24616 5414
rect 24672 5358 24816 5414
rect 24872 5358 25016 5414
rect 25072 5358 25216 5414
rect 25272 5358 25416 5414
rect 25472 5358 25616 5414
rect 25672 5358 25816 5414
rect 25872 5358 26016 5414
rect 26072 5358 26216 5414
rect 26272 5358 26416 5414
rect 26472 5358 26616 5414
rect 26672 5358 26816 5414
rect 26872 5358 27016 5414
rect 27072 5358 27216 5414
rect 27272 5358 27416 5414
rect 27472 5358 27616 5414
rect 27672 5358 27816 5414
rect 27872 5358 28016 5414
rect 28072 5358 28216 5414
rect 28272 5358 28416 5414
rect 28472 5358 28616 5414
rect 28672 5358 28816 5414
rect 28872 5358 29016 5414
rect 29072 5358 29216 5414
rect 29272 5358 29416 5414
rect 29472 5358 29616 5414
rect 29672 5358 29816 5414
rect 29872 5358 30016 5414
rect 30072 5358 30216 5414
rect 30272 5358 30416 5414
rect 30472 5358 30616 5414
rect 30672 5358 30816 5414
rect 30872 5358 31016 5414
rect 31072 5358 31216 5414
rect 31272 5358 31416 5414
rect 31472 5358 31616 5414
rect 31672 5358 31816 5414
rect 31872 5358 32016 5414
rect 32072 5358 32278 5414
rect 2360 5266 32278 5358
rect 10290 5114 17412 5146
rect 10290 5058 10342 5114
rect 10398 5058 12302 5114
rect 12358 5058 17304 5114
rect 17360 5058 17412 5114
rect 10290 5026 17412 5058
rect 0 4874 10286 4906
rect 0 4818 6256 4874
rect 6312 4818 8456 4874
rect 8512 4818 10178 4874
rect 10234 4818 10286 4874
rect 0 4786 10286 4818
rect 2004 4634 12558 4666
rect 2004 4578 2056 4634
rect 2112 4578 4126 4634
rect 4182 4578 5652 4634
rect 5708 4578 7752 4634
rect 7808 4578 12450 4634
rect 12506 4578 12558 4634
rect 2004 4546 12558 4578
rect 1400 4394 7474 4426
rect 1400 4338 1452 4394
rect 1508 4338 3552 4394
rect 3608 4338 5296 4394
rect 5352 4338 7366 4394
rect 7422 4338 7474 4394
rect 1400 4306 7474 4338
rect 1044 4154 6900 4186
rect 1044 4098 1096 4154
rect 1152 4098 3166 4154
rect 3222 4098 4692 4154
rect 4748 4098 6792 4154
rect 6848 4098 6900 4154
rect 1044 4066 6900 4098
rect 12711 3914 21418 3946
rect 12711 3858 12763 3914
rect 12819 3858 13697 3914
rect 13753 3858 21310 3914
rect 21366 3858 21418 3914
rect 12711 3826 21418 3858
rect 440 3674 21818 3706
rect 440 3618 492 3674
rect 548 3618 2592 3674
rect 2648 3618 14723 3674
rect 14779 3618 21710 3674
rect 21766 3618 21818 3674
rect 440 3586 21818 3618
rect 14210 3434 32530 3466
rect 14210 3378 14262 3434
rect 14318 3378 16222 3434
rect 16278 3378 20910 3434
rect 20966 3378 32422 3434
rect 32478 3378 32530 3434
rect 14210 3346 32530 3378
rect 1220 3194 22218 3226
rect 1220 3138 1272 3194
rect 1328 3138 22110 3194
rect 22166 3138 22218 3194
rect 1220 3106 22218 3138
rect 0 2954 20618 2986
rect 0 2898 20510 2954
rect 20566 2898 20618 2954
rect 0 2866 20618 2898
rect 260 2714 22618 2746
rect 260 2658 312 2714
rect 368 2658 2236 2714
rect 2292 2658 4512 2714
rect 4568 2658 5472 2714
rect 5528 2658 11172 2714
rect 11228 2658 17884 2714
rect 17940 2658 22510 2714
rect 22566 2658 22618 2714
rect 260 2626 22618 2658
rect 22490 2264 22586 2284
rect 22490 2208 22510 2264
rect 22566 2208 22586 2264
rect 22490 2188 22586 2208
rect 22090 2082 22186 2102
rect 22090 2026 22110 2082
rect 22166 2026 22186 2082
rect 22090 2006 22186 2026
rect 21690 1958 21786 1978
rect 21690 1902 21710 1958
rect 21766 1902 21786 1958
rect 21690 1882 21786 1902
rect 21290 1834 21386 1854
rect 21290 1778 21310 1834
rect 21366 1778 21386 1834
rect 21290 1758 21386 1778
rect 20890 1710 20986 1730
rect 20890 1654 20910 1710
rect 20966 1654 20986 1710
rect 20890 1634 20986 1654
rect 20490 1586 20586 1606
rect 20490 1530 20510 1586
rect 20566 1530 20586 1586
rect 20490 1510 20586 1530
<< via2 >>
rect 12763 14640 12819 14642
rect 12763 14588 12765 14640
rect 12765 14588 12817 14640
rect 12817 14588 12819 14640
rect 12763 14586 12819 14588
rect 14723 14640 14779 14642
rect 14723 14588 14725 14640
rect 14725 14588 14777 14640
rect 14777 14588 14779 14640
rect 14723 14586 14779 14588
rect 13697 14553 13753 14555
rect 13697 14501 13699 14553
rect 13699 14501 13751 14553
rect 13751 14501 13753 14553
rect 13697 14499 13753 14501
rect 32422 11568 32478 11624
rect 4126 7554 4182 7556
rect 4126 7502 4128 7554
rect 4128 7502 4180 7554
rect 4180 7502 4182 7554
rect 4126 7500 4182 7502
rect 2056 7470 2112 7472
rect 2056 7418 2058 7470
rect 2058 7418 2110 7470
rect 2110 7418 2112 7470
rect 2056 7416 2112 7418
rect 6256 7554 6312 7556
rect 6256 7502 6258 7554
rect 6258 7502 6310 7554
rect 6310 7502 6312 7554
rect 6256 7500 6312 7502
rect 3552 7467 3608 7469
rect 3552 7415 3554 7467
rect 3554 7415 3606 7467
rect 3606 7415 3608 7467
rect 3552 7413 3608 7415
rect 5652 7467 5708 7469
rect 5652 7415 5654 7467
rect 5654 7415 5706 7467
rect 5706 7415 5708 7467
rect 5652 7413 5708 7415
rect 8456 7470 8512 7472
rect 8456 7418 8458 7470
rect 8458 7418 8510 7470
rect 8510 7418 8512 7470
rect 8456 7416 8512 7418
rect 1452 7383 1508 7385
rect 1452 7331 1454 7383
rect 1454 7331 1506 7383
rect 1506 7331 1508 7383
rect 1452 7329 1508 7331
rect 7752 7383 7808 7385
rect 7752 7331 7754 7383
rect 7754 7331 7806 7383
rect 7806 7331 7808 7383
rect 7752 7329 7808 7331
rect 1272 7082 1328 7084
rect 1272 7030 1274 7082
rect 1274 7030 1326 7082
rect 1326 7030 1328 7082
rect 1272 7028 1328 7030
rect 3372 7082 3428 7084
rect 3372 7030 3374 7082
rect 3374 7030 3426 7082
rect 3426 7030 3428 7082
rect 3372 7028 3428 7030
rect 5472 7082 5528 7084
rect 5472 7030 5474 7082
rect 5474 7030 5526 7082
rect 5526 7030 5528 7082
rect 5472 7028 5528 7030
rect 7572 7082 7628 7084
rect 7572 7030 7574 7082
rect 7574 7030 7626 7082
rect 7626 7030 7628 7082
rect 7572 7028 7628 7030
rect 2236 6983 2292 6985
rect 2236 6931 2238 6983
rect 2238 6931 2290 6983
rect 2290 6931 2292 6983
rect 2236 6929 2292 6931
rect 17884 7058 17940 7060
rect 17884 7006 17886 7058
rect 17886 7006 17938 7058
rect 17938 7006 17940 7058
rect 17884 7004 17940 7006
rect 1096 6554 1152 6556
rect 1096 6502 1098 6554
rect 1098 6502 1150 6554
rect 1150 6502 1152 6554
rect 1096 6500 1152 6502
rect 3166 6554 3222 6556
rect 3166 6502 3168 6554
rect 3168 6502 3220 6554
rect 3220 6502 3222 6554
rect 3166 6500 3222 6502
rect 492 6467 548 6469
rect 492 6415 494 6467
rect 494 6415 546 6467
rect 546 6415 548 6467
rect 492 6413 548 6415
rect 5296 6554 5352 6556
rect 5296 6502 5298 6554
rect 5298 6502 5350 6554
rect 5350 6502 5352 6554
rect 5296 6500 5352 6502
rect 2592 6467 2648 6469
rect 2592 6415 2594 6467
rect 2594 6415 2646 6467
rect 2646 6415 2648 6467
rect 2592 6413 2648 6415
rect 7366 6554 7422 6556
rect 7366 6502 7368 6554
rect 7368 6502 7420 6554
rect 7420 6502 7422 6554
rect 7366 6500 7422 6502
rect 4692 6467 4748 6469
rect 4692 6415 4694 6467
rect 4694 6415 4746 6467
rect 4746 6415 4748 6467
rect 4692 6413 4748 6415
rect 6792 6467 6848 6469
rect 6792 6415 6794 6467
rect 6794 6415 6846 6467
rect 6846 6415 6848 6467
rect 6792 6413 6848 6415
rect 10342 6336 10398 6338
rect 10342 6284 10344 6336
rect 10344 6284 10396 6336
rect 10396 6284 10398 6336
rect 10342 6282 10398 6284
rect 12302 6336 12358 6338
rect 12302 6284 12304 6336
rect 12304 6284 12356 6336
rect 12356 6284 12358 6336
rect 12302 6282 12358 6284
rect 14262 6336 14318 6338
rect 14262 6284 14264 6336
rect 14264 6284 14316 6336
rect 14316 6284 14318 6336
rect 14262 6282 14318 6284
rect 16222 6336 16278 6338
rect 16222 6284 16224 6336
rect 16224 6284 16276 6336
rect 16276 6284 16278 6336
rect 16222 6282 16278 6284
rect 312 6082 368 6084
rect 312 6030 314 6082
rect 314 6030 366 6082
rect 366 6030 368 6082
rect 312 6028 368 6030
rect 2412 6082 2468 6084
rect 2412 6030 2414 6082
rect 2414 6030 2466 6082
rect 2466 6030 2468 6082
rect 2412 6028 2468 6030
rect 4512 6082 4568 6084
rect 4512 6030 4514 6082
rect 4514 6030 4566 6082
rect 4566 6030 4568 6082
rect 4512 6028 4568 6030
rect 6612 6082 6668 6084
rect 6612 6030 6614 6082
rect 6614 6030 6666 6082
rect 6666 6030 6668 6082
rect 6612 6028 6668 6030
rect 2412 5358 2468 5414
rect 3372 5358 3428 5414
rect 6612 5358 6668 5414
rect 7572 5358 7628 5414
rect 13544 5358 13600 5414
rect 18216 5358 18272 5414
rect 18416 5358 18472 5414
rect 18616 5358 18672 5414
rect 18816 5358 18872 5414
rect 19016 5358 19072 5414
rect 19216 5358 19272 5414
rect 19416 5358 19472 5414
rect 19616 5358 19672 5414
rect 19816 5358 19872 5414
rect 20016 5358 20072 5414
rect 20216 5358 20272 5414
rect 20416 5358 20472 5414
rect 20616 5358 20672 5414
rect 20816 5358 20872 5414
rect 21016 5358 21072 5414
rect 21216 5358 21272 5414
rect 21416 5358 21472 5414
rect 21616 5358 21672 5414
rect 21816 5358 21872 5414
rect 22016 5358 22072 5414
rect 22216 5358 22272 5414
rect 22416 5358 22472 5414
rect 22616 5358 22672 5414
rect 22816 5358 22872 5414
rect 23016 5358 23072 5414
rect 23216 5358 23272 5414
rect 23416 5358 23472 5414
rect 23616 5358 23672 5414
rect 23816 5358 23872 5414
rect 24016 5358 24072 5414
rect 24216 5358 24272 5414
rect 24416 5358 24472 5414
rect 24616 5358 24672 5414
rect 24816 5358 24872 5414
rect 25016 5358 25072 5414
rect 25216 5358 25272 5414
rect 25416 5358 25472 5414
rect 25616 5358 25672 5414
rect 25816 5358 25872 5414
rect 26016 5358 26072 5414
rect 26216 5358 26272 5414
rect 26416 5358 26472 5414
rect 26616 5358 26672 5414
rect 26816 5358 26872 5414
rect 27016 5358 27072 5414
rect 27216 5358 27272 5414
rect 27416 5358 27472 5414
rect 27616 5358 27672 5414
rect 27816 5358 27872 5414
rect 28016 5358 28072 5414
rect 28216 5358 28272 5414
rect 28416 5358 28472 5414
rect 28616 5358 28672 5414
rect 28816 5358 28872 5414
rect 29016 5358 29072 5414
rect 29216 5358 29272 5414
rect 29416 5358 29472 5414
rect 29616 5358 29672 5414
rect 29816 5358 29872 5414
rect 30016 5358 30072 5414
rect 30216 5358 30272 5414
rect 30416 5358 30472 5414
rect 30616 5358 30672 5414
rect 30816 5358 30872 5414
rect 31016 5358 31072 5414
rect 31216 5358 31272 5414
rect 31416 5358 31472 5414
rect 31616 5358 31672 5414
rect 31816 5358 31872 5414
rect 32016 5358 32072 5414
rect 10342 5058 10398 5114
rect 12302 5058 12358 5114
rect 17304 5058 17360 5114
rect 6256 4818 6312 4874
rect 8456 4818 8512 4874
rect 10178 4818 10234 4874
rect 2056 4578 2112 4634
rect 4126 4578 4182 4634
rect 5652 4578 5708 4634
rect 7752 4578 7808 4634
rect 12450 4578 12506 4634
rect 1452 4338 1508 4394
rect 3552 4338 3608 4394
rect 5296 4338 5352 4394
rect 7366 4338 7422 4394
rect 1096 4098 1152 4154
rect 3166 4098 3222 4154
rect 4692 4098 4748 4154
rect 6792 4098 6848 4154
rect 12763 3858 12819 3914
rect 13697 3858 13753 3914
rect 21310 3858 21366 3914
rect 492 3618 548 3674
rect 2592 3618 2648 3674
rect 14723 3618 14779 3674
rect 21710 3618 21766 3674
rect 14262 3378 14318 3434
rect 16222 3378 16278 3434
rect 20910 3378 20966 3434
rect 32422 3378 32478 3434
rect 1272 3138 1328 3194
rect 22110 3138 22166 3194
rect 20510 2898 20566 2954
rect 312 2658 368 2714
rect 2236 2658 2292 2714
rect 4512 2658 4568 2714
rect 5472 2658 5528 2714
rect 11172 2658 11228 2714
rect 17884 2658 17940 2714
rect 22510 2658 22566 2714
rect 22510 2262 22566 2264
rect 22510 2210 22512 2262
rect 22512 2210 22564 2262
rect 22564 2210 22566 2262
rect 22510 2208 22566 2210
rect 22110 2026 22166 2082
rect 21710 1902 21766 1958
rect 21310 1778 21366 1834
rect 20910 1654 20966 1710
rect 20510 1530 20566 1586
<< metal3 >>
rect 18144 16666 32198 17066
rect 12741 14642 12841 14664
rect 12741 14586 12763 14642
rect 12819 14586 12841 14642
rect 12741 14564 12841 14586
rect 14701 14642 14801 14664
rect 14701 14586 14723 14642
rect 14779 14586 14801 14642
rect 4104 7556 4204 7578
rect 4104 7500 4126 7556
rect 4182 7500 4204 7556
rect 2034 7472 2134 7494
rect 2034 7416 2056 7472
rect 2112 7416 2134 7472
rect 1430 7385 1530 7407
rect 2034 7394 2134 7416
rect 3530 7469 3630 7491
rect 4104 7478 4204 7500
rect 6234 7556 6334 7578
rect 6234 7500 6256 7556
rect 6312 7500 6334 7556
rect 3530 7413 3552 7469
rect 3608 7413 3630 7469
rect 1430 7329 1452 7385
rect 1508 7329 1530 7385
rect 1430 7307 1530 7329
rect 1250 7084 1350 7106
rect 1250 7028 1272 7084
rect 1328 7028 1350 7084
rect 1250 7006 1350 7028
rect 1074 6556 1174 6578
rect 1074 6500 1096 6556
rect 1152 6500 1174 6556
rect 470 6469 570 6491
rect 1074 6478 1174 6500
rect 470 6413 492 6469
rect 548 6413 570 6469
rect 470 6391 570 6413
rect 290 6084 390 6106
rect 290 6028 312 6084
rect 368 6028 390 6084
rect 290 6006 390 6028
rect 300 2736 380 6006
rect 480 3696 560 6391
rect 1084 4176 1164 6478
rect 1074 4154 1174 4176
rect 1074 4098 1096 4154
rect 1152 4098 1174 4154
rect 1074 4076 1174 4098
rect 470 3674 570 3696
rect 470 3618 492 3674
rect 548 3618 570 3674
rect 470 3596 570 3618
rect 1260 3216 1340 7006
rect 1440 4416 1520 7307
rect 2044 4656 2124 7394
rect 3530 7391 3630 7413
rect 3350 7084 3450 7106
rect 3350 7028 3372 7084
rect 3428 7028 3450 7084
rect 2214 6985 2314 7007
rect 3350 7006 3450 7028
rect 2214 6929 2236 6985
rect 2292 6929 2314 6985
rect 2214 6907 2314 6929
rect 2034 4634 2134 4656
rect 2034 4578 2056 4634
rect 2112 4578 2134 4634
rect 2034 4556 2134 4578
rect 1430 4394 1530 4416
rect 1430 4338 1452 4394
rect 1508 4338 1530 4394
rect 1430 4316 1530 4338
rect 1250 3194 1350 3216
rect 1250 3138 1272 3194
rect 1328 3138 1350 3194
rect 1250 3116 1350 3138
rect 2224 2736 2304 6907
rect 3144 6556 3244 6578
rect 3144 6500 3166 6556
rect 3222 6500 3244 6556
rect 2570 6469 2670 6491
rect 3144 6478 3244 6500
rect 2570 6413 2592 6469
rect 2648 6413 2670 6469
rect 2570 6391 2670 6413
rect 2390 6084 2490 6106
rect 2390 6028 2412 6084
rect 2468 6028 2490 6084
rect 2390 6006 2490 6028
rect 2400 5436 2480 6006
rect 2390 5414 2490 5436
rect 2390 5358 2412 5414
rect 2468 5358 2490 5414
rect 2390 5336 2490 5358
rect 2580 3696 2660 6391
rect 3154 4176 3234 6478
rect 3360 5436 3440 7006
rect 3350 5414 3450 5436
rect 3350 5358 3372 5414
rect 3428 5358 3450 5414
rect 3350 5336 3450 5358
rect 3540 4416 3620 7391
rect 4114 4656 4194 7478
rect 5630 7469 5730 7491
rect 6234 7478 6334 7500
rect 5630 7413 5652 7469
rect 5708 7413 5730 7469
rect 5630 7391 5730 7413
rect 5450 7084 5550 7106
rect 5450 7028 5472 7084
rect 5528 7028 5550 7084
rect 5450 7006 5550 7028
rect 5274 6556 5374 6578
rect 5274 6500 5296 6556
rect 5352 6500 5374 6556
rect 4670 6469 4770 6491
rect 5274 6478 5374 6500
rect 4670 6413 4692 6469
rect 4748 6413 4770 6469
rect 4670 6391 4770 6413
rect 4490 6084 4590 6106
rect 4490 6028 4512 6084
rect 4568 6028 4590 6084
rect 4490 6006 4590 6028
rect 4104 4634 4204 4656
rect 4104 4578 4126 4634
rect 4182 4578 4204 4634
rect 4104 4556 4204 4578
rect 3530 4394 3630 4416
rect 3530 4338 3552 4394
rect 3608 4338 3630 4394
rect 3530 4316 3630 4338
rect 3144 4154 3244 4176
rect 3144 4098 3166 4154
rect 3222 4098 3244 4154
rect 3144 4076 3244 4098
rect 2570 3674 2670 3696
rect 2570 3618 2592 3674
rect 2648 3618 2670 3674
rect 2570 3596 2670 3618
rect 4500 2736 4580 6006
rect 4680 4176 4760 6391
rect 5284 4416 5364 6478
rect 5274 4394 5374 4416
rect 5274 4338 5296 4394
rect 5352 4338 5374 4394
rect 5274 4316 5374 4338
rect 4670 4154 4770 4176
rect 4670 4098 4692 4154
rect 4748 4098 4770 4154
rect 4670 4076 4770 4098
rect 5460 2736 5540 7006
rect 5640 4656 5720 7391
rect 6244 4896 6324 7478
rect 8434 7472 8534 7494
rect 8434 7416 8456 7472
rect 8512 7416 8534 7472
rect 7730 7385 7830 7407
rect 8434 7394 8534 7416
rect 7730 7329 7752 7385
rect 7808 7329 7830 7385
rect 7730 7307 7830 7329
rect 7550 7084 7650 7106
rect 7550 7028 7572 7084
rect 7628 7028 7650 7084
rect 7550 7006 7650 7028
rect 7344 6556 7444 6578
rect 7344 6500 7366 6556
rect 7422 6500 7444 6556
rect 6770 6469 6870 6491
rect 7344 6478 7444 6500
rect 6770 6413 6792 6469
rect 6848 6413 6870 6469
rect 6770 6391 6870 6413
rect 6590 6084 6690 6106
rect 6590 6028 6612 6084
rect 6668 6028 6690 6084
rect 6590 6006 6690 6028
rect 6600 5436 6680 6006
rect 6590 5414 6690 5436
rect 6590 5358 6612 5414
rect 6668 5358 6690 5414
rect 6590 5336 6690 5358
rect 6234 4874 6334 4896
rect 6234 4818 6256 4874
rect 6312 4818 6334 4874
rect 6234 4796 6334 4818
rect 5630 4634 5730 4656
rect 5630 4578 5652 4634
rect 5708 4578 5730 4634
rect 5630 4556 5730 4578
rect 6780 4176 6860 6391
rect 7354 4416 7434 6478
rect 7560 5436 7640 7006
rect 7550 5414 7650 5436
rect 7550 5358 7572 5414
rect 7628 5358 7650 5414
rect 7550 5336 7650 5358
rect 7740 4656 7820 7307
rect 8444 4896 8524 7394
rect 10320 6338 10420 6360
rect 10320 6282 10342 6338
rect 10398 6282 10420 6338
rect 10320 6260 10420 6282
rect 12280 6338 12380 6360
rect 12280 6282 12302 6338
rect 12358 6282 12380 6338
rect 12280 6260 12380 6282
rect 10330 5136 10410 6260
rect 12290 5136 12370 6260
rect 10320 5114 10420 5136
rect 10320 5058 10342 5114
rect 10398 5058 10420 5114
rect 10320 5036 10420 5058
rect 12280 5114 12380 5136
rect 12280 5058 12302 5114
rect 12358 5058 12380 5114
rect 12280 5036 12380 5058
rect 8434 4874 8534 4896
rect 8434 4818 8456 4874
rect 8512 4818 8534 4874
rect 8434 4796 8534 4818
rect 10156 4878 10256 4896
rect 10156 4814 10174 4878
rect 10238 4814 10256 4878
rect 10156 4796 10256 4814
rect 7730 4634 7830 4656
rect 7730 4578 7752 4634
rect 7808 4578 7830 4634
rect 7730 4556 7830 4578
rect 12428 4638 12528 4656
rect 12428 4574 12446 4638
rect 12510 4574 12528 4638
rect 12428 4556 12528 4574
rect 7344 4394 7444 4416
rect 7344 4338 7366 4394
rect 7422 4338 7444 4394
rect 7344 4316 7444 4338
rect 6770 4154 6870 4176
rect 6770 4098 6792 4154
rect 6848 4098 6870 4154
rect 6770 4076 6870 4098
rect 12751 3936 12831 14564
rect 13675 14555 13775 14577
rect 14701 14564 14801 14586
rect 13675 14499 13697 14555
rect 13753 14499 13775 14555
rect 13675 14477 13775 14499
rect 13522 5418 13622 5436
rect 13522 5354 13540 5418
rect 13604 5354 13622 5418
rect 13522 5336 13622 5354
rect 13685 3936 13765 14477
rect 14240 6338 14340 6360
rect 14240 6282 14262 6338
rect 14318 6282 14340 6338
rect 14240 6260 14340 6282
rect 12741 3914 12841 3936
rect 12741 3858 12763 3914
rect 12819 3858 12841 3914
rect 12741 3836 12841 3858
rect 13675 3914 13775 3936
rect 13675 3858 13697 3914
rect 13753 3858 13775 3914
rect 13675 3836 13775 3858
rect 14250 3456 14330 6260
rect 14711 3696 14791 14564
rect 32400 11628 32500 11646
rect 32400 11564 32418 11628
rect 32482 11564 32500 11628
rect 32400 11546 32500 11564
rect 17862 7060 17962 7082
rect 17862 7004 17884 7060
rect 17940 7004 17962 7060
rect 17862 6982 17962 7004
rect 16200 6338 16300 6360
rect 16200 6282 16222 6338
rect 16278 6282 16300 6338
rect 16200 6260 16300 6282
rect 14701 3674 14801 3696
rect 14701 3618 14723 3674
rect 14779 3618 14801 3674
rect 14701 3596 14801 3618
rect 16210 3456 16290 6260
rect 17282 5118 17382 5136
rect 17282 5054 17300 5118
rect 17364 5054 17382 5118
rect 17282 5036 17382 5054
rect 14240 3434 14340 3456
rect 14240 3378 14262 3434
rect 14318 3378 14340 3434
rect 14240 3356 14340 3378
rect 16200 3434 16300 3456
rect 16200 3378 16222 3434
rect 16278 3378 16300 3434
rect 16200 3356 16300 3378
rect 17872 2736 17952 6982
rect 18144 5906 32510 6306
rect 18144 5414 32198 5906
rect 18144 5358 18216 5414
rect 18272 5358 18416 5414
rect 18472 5358 18616 5414
rect 18672 5358 18816 5414
rect 18872 5358 19016 5414
rect 19072 5358 19216 5414
rect 19272 5358 19416 5414
rect 19472 5358 19616 5414
rect 19672 5358 19816 5414
rect 19872 5358 20016 5414
rect 20072 5358 20216 5414
rect 20272 5358 20416 5414
rect 20472 5358 20616 5414
rect 20672 5358 20816 5414
rect 20872 5358 21016 5414
rect 21072 5358 21216 5414
rect 21272 5358 21416 5414
rect 21472 5358 21616 5414
rect 21672 5358 21816 5414
rect 21872 5358 22016 5414
rect 22072 5358 22216 5414
rect 22272 5358 22416 5414
rect 22472 5358 22616 5414
rect 22672 5358 22816 5414
rect 22872 5358 23016 5414
rect 23072 5358 23216 5414
rect 23272 5358 23416 5414
rect 23472 5358 23616 5414
rect 23672 5358 23816 5414
rect 23872 5358 24016 5414
rect 24072 5358 24216 5414
rect 24272 5358 24416 5414
rect 24472 5358 24616 5414
rect 24672 5358 24816 5414
rect 24872 5358 25016 5414
rect 25072 5358 25216 5414
rect 25272 5358 25416 5414
rect 25472 5358 25616 5414
rect 25672 5358 25816 5414
rect 25872 5358 26016 5414
rect 26072 5358 26216 5414
rect 26272 5358 26416 5414
rect 26472 5358 26616 5414
rect 26672 5358 26816 5414
rect 26872 5358 27016 5414
rect 27072 5358 27216 5414
rect 27272 5358 27416 5414
rect 27472 5358 27616 5414
rect 27672 5358 27816 5414
rect 27872 5358 28016 5414
rect 28072 5358 28216 5414
rect 28272 5358 28416 5414
rect 28472 5358 28616 5414
rect 28672 5358 28816 5414
rect 28872 5358 29016 5414
rect 29072 5358 29216 5414
rect 29272 5358 29416 5414
rect 29472 5358 29616 5414
rect 29672 5358 29816 5414
rect 29872 5358 30016 5414
rect 30072 5358 30216 5414
rect 30272 5358 30416 5414
rect 30472 5358 30616 5414
rect 30672 5358 30816 5414
rect 30872 5358 31016 5414
rect 31072 5358 31216 5414
rect 31272 5358 31416 5414
rect 31472 5358 31616 5414
rect 31672 5358 31816 5414
rect 31872 5358 32016 5414
rect 32072 5358 32198 5414
rect 18144 5296 32198 5358
rect 21288 3914 21388 3936
rect 21288 3858 21310 3914
rect 21366 3858 21388 3914
rect 21288 3836 21388 3858
rect 20888 3434 20988 3456
rect 20888 3378 20910 3434
rect 20966 3378 20988 3434
rect 20888 3356 20988 3378
rect 20488 2954 20588 2976
rect 20488 2898 20510 2954
rect 20566 2898 20588 2954
rect 20488 2876 20588 2898
rect 290 2714 390 2736
rect 290 2658 312 2714
rect 368 2658 390 2714
rect 290 2636 390 2658
rect 2214 2714 2314 2736
rect 2214 2658 2236 2714
rect 2292 2658 2314 2714
rect 2214 2636 2314 2658
rect 4490 2714 4590 2736
rect 4490 2658 4512 2714
rect 4568 2658 4590 2714
rect 4490 2636 4590 2658
rect 5450 2714 5550 2736
rect 5450 2658 5472 2714
rect 5528 2658 5550 2714
rect 5450 2636 5550 2658
rect 11150 2718 11250 2736
rect 11150 2654 11168 2718
rect 11232 2654 11250 2718
rect 11150 2636 11250 2654
rect 17862 2714 17962 2736
rect 17862 2658 17884 2714
rect 17940 2658 17962 2714
rect 17862 2636 17962 2658
rect 20498 1608 20578 2876
rect 20898 1732 20978 3356
rect 21298 1856 21378 3836
rect 21688 3674 21788 3696
rect 21688 3618 21710 3674
rect 21766 3618 21788 3674
rect 21688 3596 21788 3618
rect 21698 1980 21778 3596
rect 32400 3438 32500 3456
rect 32400 3374 32418 3438
rect 32482 3374 32500 3438
rect 32400 3356 32500 3374
rect 22088 3194 22188 3216
rect 22088 3138 22110 3194
rect 22166 3138 22188 3194
rect 22088 3116 22188 3138
rect 22098 2104 22178 3116
rect 22488 2714 22588 2736
rect 22488 2658 22510 2714
rect 22566 2658 22588 2714
rect 22488 2636 22588 2658
rect 22498 2286 22578 2636
rect 22488 2264 22588 2286
rect 22488 2208 22510 2264
rect 22566 2208 22588 2264
rect 22488 2186 22588 2208
rect 22088 2082 22188 2104
rect 22088 2026 22110 2082
rect 22166 2026 22188 2082
rect 22088 2004 22188 2026
rect 21688 1958 21788 1980
rect 21688 1902 21710 1958
rect 21766 1902 21788 1958
rect 21688 1880 21788 1902
rect 21288 1834 21388 1856
rect 21288 1778 21310 1834
rect 21366 1778 21388 1834
rect 21288 1756 21388 1778
rect 20888 1710 20988 1732
rect 20888 1654 20910 1710
rect 20966 1654 20988 1710
rect 20888 1632 20988 1654
rect 20488 1586 20588 1608
rect 20488 1530 20510 1586
rect 20566 1530 20588 1586
rect 20488 1508 20588 1530
<< via3 >>
rect 10174 4874 10238 4878
rect 10174 4818 10178 4874
rect 10178 4818 10234 4874
rect 10234 4818 10238 4874
rect 10174 4814 10238 4818
rect 12446 4634 12510 4638
rect 12446 4578 12450 4634
rect 12450 4578 12506 4634
rect 12506 4578 12510 4634
rect 12446 4574 12510 4578
rect 13540 5414 13604 5418
rect 13540 5358 13544 5414
rect 13544 5358 13600 5414
rect 13600 5358 13604 5414
rect 13540 5354 13604 5358
rect 32418 11624 32482 11628
rect 32418 11568 32422 11624
rect 32422 11568 32478 11624
rect 32478 11568 32482 11624
rect 32418 11564 32482 11568
rect 17300 5114 17364 5118
rect 17300 5058 17304 5114
rect 17304 5058 17360 5114
rect 17360 5058 17364 5114
rect 17300 5054 17364 5058
rect 11168 2714 11232 2718
rect 11168 2658 11172 2714
rect 11172 2658 11228 2714
rect 11228 2658 11232 2714
rect 11168 2654 11232 2658
rect 32418 3434 32482 3438
rect 32418 3378 32422 3434
rect 32422 3378 32478 3434
rect 32478 3378 32482 3434
rect 32418 3374 32482 3378
<< metal4 >>
rect 10146 4878 10266 15770
rect 10146 4814 10174 4878
rect 10238 4814 10266 4878
rect 10146 4786 10266 4814
rect 11164 2746 11236 15770
rect 12418 4638 12538 15870
rect 13536 5446 13608 15870
rect 17272 11941 17952 12041
rect 13512 5418 13632 5446
rect 13512 5354 13540 5418
rect 13604 5354 13632 5418
rect 13512 5326 13632 5354
rect 17272 5118 17392 11941
rect 17272 5054 17300 5118
rect 17364 5054 17392 5118
rect 17272 5026 17392 5054
rect 32390 11628 32510 11656
rect 32390 11564 32418 11628
rect 32482 11564 32510 11628
rect 12418 4574 12446 4638
rect 12510 4574 12538 4638
rect 12418 4546 12538 4574
rect 32390 3438 32510 11564
rect 32390 3374 32418 3438
rect 32482 3374 32510 3438
rect 32390 3346 32510 3374
rect 11140 2718 11260 2746
rect 11140 2654 11168 2718
rect 11232 2654 11260 2718
rect 11140 2626 11260 2654
use curmon_bias_ring  XBIAS
timestamp 1700000000
transform 1 0 200 0 1 200
box -200 -200 27972 2086
use curmon_cmp  XCAD
timestamp 1700000000
transform 1 0 9870 0 1 6460
box -390 -554 1282 8420
use curmon_cmp  XCA
timestamp 1700000000
transform 1 0 11830 0 1 6460
box -390 -554 1282 8420
use curmon_cmp  XCB
timestamp 1700000000
transform 1 0 13790 0 1 6460
box -390 -554 1282 8420
use curmon_cmp  XCBD
timestamp 1700000000
transform 1 0 15750 0 1 6460
box -390 -554 1282 8420
use curmon_cdg  XCDG
timestamp 1700000000
transform 1 0 11652 0 1 15080
box 0 0 1972 1680
use curmon_cout  XCOUT
timestamp 1700000000
transform 1 0 9480 0 1 15080
box 0 0 1772 1480
use curmon_lmna  XMNA
timestamp 1700000000
transform 1 0 720 0 1 6206
box -480 -285 684 362
use curmon_lmnb  XMNB
timestamp 1700000000
transform 1 0 4920 0 1 6206
box -480 -285 684 362
use curmon_lmno  XMNO
timestamp 1700000000
transform 1 0 5880 0 1 7206
box -480 -285 684 362
use curmon_lmpa  XMPA
timestamp 1700000000
transform 1 0 2820 0 1 6206
box -516 -318 690 362
use curmon_lmpb  XMPB
timestamp 1700000000
transform 1 0 7020 0 1 6206
box -516 -318 690 362
use curmon_lmpo  XMPO
timestamp 1700000000
transform 1 0 7980 0 1 7206
box -516 -318 820 278
use curmon_lmpx  XMPX
timestamp 1700000000
transform 1 0 3780 0 1 7206
box -516 -318 690 362
use curmon_lmsw  XMSW
timestamp 1700000000
transform 1 0 1680 0 1 7206
box -480 -285 684 278
use curmon_pa  XPA
timestamp 1700000000
transform 1 0 18138 0 1 6606
box -306 -700 14372 10460
<< labels >>
rlabel metal3 32410 5906 32510 6006 0 VDD_IN
port 1 nsew power bidirectional
rlabel metal3 18144 16666 18244 16766 0 VDD_OUT
port 2 nsew power bidirectional
rlabel metal2 0 2866 100 2966 0 IREF
port 3 nsew signal input
rlabel metal2 0 4786 100 4886 0 ALARM
port 4 nsew signal output
rlabel metal1 600 0 700 80 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 32530 17066
string irc_cell block
<< end >>
