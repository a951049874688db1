magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1096 -1595 15162 1430
rect -994 -1622 15060 -1595
<< nwell >>
rect 164 -335 13902 170
<< pmoslvt >>
rect 266 -240 336 0
rect 402 -240 472 0
rect 538 -240 608 0
rect 674 -240 744 0
rect 810 -240 880 0
rect 946 -240 1016 0
rect 1082 -240 1152 0
rect 1218 -240 1288 0
rect 1354 -240 1424 0
rect 1490 -240 1560 0
rect 1626 -240 1696 0
rect 1762 -240 1832 0
rect 1898 -240 1968 0
rect 2034 -240 2104 0
rect 2170 -240 2240 0
rect 2306 -240 2376 0
rect 2442 -240 2512 0
rect 2578 -240 2648 0
rect 2714 -240 2784 0
rect 2850 -240 2920 0
rect 2986 -240 3056 0
rect 3122 -240 3192 0
rect 3258 -240 3328 0
rect 3394 -240 3464 0
rect 3530 -240 3600 0
rect 3666 -240 3736 0
rect 3802 -240 3872 0
rect 3938 -240 4008 0
rect 4074 -240 4144 0
rect 4210 -240 4280 0
rect 4346 -240 4416 0
rect 4482 -240 4552 0
rect 4618 -240 4688 0
rect 4754 -240 4824 0
rect 4890 -240 4960 0
rect 5026 -240 5096 0
rect 5162 -240 5232 0
rect 5298 -240 5368 0
rect 5434 -240 5504 0
rect 5570 -240 5640 0
rect 5706 -240 5776 0
rect 5842 -240 5912 0
rect 5978 -240 6048 0
rect 6114 -240 6184 0
rect 6250 -240 6320 0
rect 6386 -240 6456 0
rect 6522 -240 6592 0
rect 6658 -240 6728 0
rect 6794 -240 6864 0
rect 6930 -240 7000 0
rect 7066 -240 7136 0
rect 7202 -240 7272 0
rect 7338 -240 7408 0
rect 7474 -240 7544 0
rect 7610 -240 7680 0
rect 7746 -240 7816 0
rect 7882 -240 7952 0
rect 8018 -240 8088 0
rect 8154 -240 8224 0
rect 8290 -240 8360 0
rect 8426 -240 8496 0
rect 8562 -240 8632 0
rect 8698 -240 8768 0
rect 8834 -240 8904 0
rect 8970 -240 9040 0
rect 9106 -240 9176 0
rect 9242 -240 9312 0
rect 9378 -240 9448 0
rect 9514 -240 9584 0
rect 9650 -240 9720 0
rect 9786 -240 9856 0
rect 9922 -240 9992 0
rect 10058 -240 10128 0
rect 10194 -240 10264 0
rect 10330 -240 10400 0
rect 10466 -240 10536 0
rect 10602 -240 10672 0
rect 10738 -240 10808 0
rect 10874 -240 10944 0
rect 11010 -240 11080 0
rect 11146 -240 11216 0
rect 11282 -240 11352 0
rect 11418 -240 11488 0
rect 11554 -240 11624 0
rect 11690 -240 11760 0
rect 11826 -240 11896 0
rect 11962 -240 12032 0
rect 12098 -240 12168 0
rect 12234 -240 12304 0
rect 12370 -240 12440 0
rect 12506 -240 12576 0
rect 12642 -240 12712 0
rect 12778 -240 12848 0
rect 12914 -240 12984 0
rect 13050 -240 13120 0
rect 13186 -240 13256 0
rect 13322 -240 13392 0
rect 13458 -240 13528 0
rect 13594 -240 13664 0
rect 13730 -240 13800 0
<< pdiff >>
rect 204 -12 266 0
rect 204 -228 216 -12
rect 250 -228 266 -12
rect 204 -240 266 -228
rect 336 -12 402 0
rect 336 -228 352 -12
rect 386 -228 402 -12
rect 336 -240 402 -228
rect 472 -12 538 0
rect 472 -228 488 -12
rect 522 -228 538 -12
rect 472 -240 538 -228
rect 608 -12 674 0
rect 608 -228 624 -12
rect 658 -228 674 -12
rect 608 -240 674 -228
rect 744 -12 810 0
rect 744 -228 760 -12
rect 794 -228 810 -12
rect 744 -240 810 -228
rect 880 -12 946 0
rect 880 -228 896 -12
rect 930 -228 946 -12
rect 880 -240 946 -228
rect 1016 -12 1082 0
rect 1016 -228 1032 -12
rect 1066 -228 1082 -12
rect 1016 -240 1082 -228
rect 1152 -12 1218 0
rect 1152 -228 1168 -12
rect 1202 -228 1218 -12
rect 1152 -240 1218 -228
rect 1288 -12 1354 0
rect 1288 -228 1304 -12
rect 1338 -228 1354 -12
rect 1288 -240 1354 -228
rect 1424 -12 1490 0
rect 1424 -228 1440 -12
rect 1474 -228 1490 -12
rect 1424 -240 1490 -228
rect 1560 -12 1626 0
rect 1560 -228 1576 -12
rect 1610 -228 1626 -12
rect 1560 -240 1626 -228
rect 1696 -12 1762 0
rect 1696 -228 1712 -12
rect 1746 -228 1762 -12
rect 1696 -240 1762 -228
rect 1832 -12 1898 0
rect 1832 -228 1848 -12
rect 1882 -228 1898 -12
rect 1832 -240 1898 -228
rect 1968 -12 2034 0
rect 1968 -228 1984 -12
rect 2018 -228 2034 -12
rect 1968 -240 2034 -228
rect 2104 -12 2170 0
rect 2104 -228 2120 -12
rect 2154 -228 2170 -12
rect 2104 -240 2170 -228
rect 2240 -12 2306 0
rect 2240 -228 2256 -12
rect 2290 -228 2306 -12
rect 2240 -240 2306 -228
rect 2376 -12 2442 0
rect 2376 -228 2392 -12
rect 2426 -228 2442 -12
rect 2376 -240 2442 -228
rect 2512 -12 2578 0
rect 2512 -228 2528 -12
rect 2562 -228 2578 -12
rect 2512 -240 2578 -228
rect 2648 -12 2714 0
rect 2648 -228 2664 -12
rect 2698 -228 2714 -12
rect 2648 -240 2714 -228
rect 2784 -12 2850 0
rect 2784 -228 2800 -12
rect 2834 -228 2850 -12
rect 2784 -240 2850 -228
rect 2920 -12 2986 0
rect 2920 -228 2936 -12
rect 2970 -228 2986 -12
rect 2920 -240 2986 -228
rect 3056 -12 3122 0
rect 3056 -228 3072 -12
rect 3106 -228 3122 -12
rect 3056 -240 3122 -228
rect 3192 -12 3258 0
rect 3192 -228 3208 -12
rect 3242 -228 3258 -12
rect 3192 -240 3258 -228
rect 3328 -12 3394 0
rect 3328 -228 3344 -12
rect 3378 -228 3394 -12
rect 3328 -240 3394 -228
rect 3464 -12 3530 0
rect 3464 -228 3480 -12
rect 3514 -228 3530 -12
rect 3464 -240 3530 -228
rect 3600 -12 3666 0
rect 3600 -228 3616 -12
rect 3650 -228 3666 -12
rect 3600 -240 3666 -228
rect 3736 -12 3802 0
rect 3736 -228 3752 -12
rect 3786 -228 3802 -12
rect 3736 -240 3802 -228
rect 3872 -12 3938 0
rect 3872 -228 3888 -12
rect 3922 -228 3938 -12
rect 3872 -240 3938 -228
rect 4008 -12 4074 0
rect 4008 -228 4024 -12
rect 4058 -228 4074 -12
rect 4008 -240 4074 -228
rect 4144 -12 4210 0
rect 4144 -228 4160 -12
rect 4194 -228 4210 -12
rect 4144 -240 4210 -228
rect 4280 -12 4346 0
rect 4280 -228 4296 -12
rect 4330 -228 4346 -12
rect 4280 -240 4346 -228
rect 4416 -12 4482 0
rect 4416 -228 4432 -12
rect 4466 -228 4482 -12
rect 4416 -240 4482 -228
rect 4552 -12 4618 0
rect 4552 -228 4568 -12
rect 4602 -228 4618 -12
rect 4552 -240 4618 -228
rect 4688 -12 4754 0
rect 4688 -228 4704 -12
rect 4738 -228 4754 -12
rect 4688 -240 4754 -228
rect 4824 -12 4890 0
rect 4824 -228 4840 -12
rect 4874 -228 4890 -12
rect 4824 -240 4890 -228
rect 4960 -12 5026 0
rect 4960 -228 4976 -12
rect 5010 -228 5026 -12
rect 4960 -240 5026 -228
rect 5096 -12 5162 0
rect 5096 -228 5112 -12
rect 5146 -228 5162 -12
rect 5096 -240 5162 -228
rect 5232 -12 5298 0
rect 5232 -228 5248 -12
rect 5282 -228 5298 -12
rect 5232 -240 5298 -228
rect 5368 -12 5434 0
rect 5368 -228 5384 -12
rect 5418 -228 5434 -12
rect 5368 -240 5434 -228
rect 5504 -12 5570 0
rect 5504 -228 5520 -12
rect 5554 -228 5570 -12
rect 5504 -240 5570 -228
rect 5640 -12 5706 0
rect 5640 -228 5656 -12
rect 5690 -228 5706 -12
rect 5640 -240 5706 -228
rect 5776 -12 5842 0
rect 5776 -228 5792 -12
rect 5826 -228 5842 -12
rect 5776 -240 5842 -228
rect 5912 -12 5978 0
rect 5912 -228 5928 -12
rect 5962 -228 5978 -12
rect 5912 -240 5978 -228
rect 6048 -12 6114 0
rect 6048 -228 6064 -12
rect 6098 -228 6114 -12
rect 6048 -240 6114 -228
rect 6184 -12 6250 0
rect 6184 -228 6200 -12
rect 6234 -228 6250 -12
rect 6184 -240 6250 -228
rect 6320 -12 6386 0
rect 6320 -228 6336 -12
rect 6370 -228 6386 -12
rect 6320 -240 6386 -228
rect 6456 -12 6522 0
rect 6456 -228 6472 -12
rect 6506 -228 6522 -12
rect 6456 -240 6522 -228
rect 6592 -12 6658 0
rect 6592 -228 6608 -12
rect 6642 -228 6658 -12
rect 6592 -240 6658 -228
rect 6728 -12 6794 0
rect 6728 -228 6744 -12
rect 6778 -228 6794 -12
rect 6728 -240 6794 -228
rect 6864 -12 6930 0
rect 6864 -228 6880 -12
rect 6914 -228 6930 -12
rect 6864 -240 6930 -228
rect 7000 -12 7066 0
rect 7000 -228 7016 -12
rect 7050 -228 7066 -12
rect 7000 -240 7066 -228
rect 7136 -12 7202 0
rect 7136 -228 7152 -12
rect 7186 -228 7202 -12
rect 7136 -240 7202 -228
rect 7272 -12 7338 0
rect 7272 -228 7288 -12
rect 7322 -228 7338 -12
rect 7272 -240 7338 -228
rect 7408 -12 7474 0
rect 7408 -228 7424 -12
rect 7458 -228 7474 -12
rect 7408 -240 7474 -228
rect 7544 -12 7610 0
rect 7544 -228 7560 -12
rect 7594 -228 7610 -12
rect 7544 -240 7610 -228
rect 7680 -12 7746 0
rect 7680 -228 7696 -12
rect 7730 -228 7746 -12
rect 7680 -240 7746 -228
rect 7816 -12 7882 0
rect 7816 -228 7832 -12
rect 7866 -228 7882 -12
rect 7816 -240 7882 -228
rect 7952 -12 8018 0
rect 7952 -228 7968 -12
rect 8002 -228 8018 -12
rect 7952 -240 8018 -228
rect 8088 -12 8154 0
rect 8088 -228 8104 -12
rect 8138 -228 8154 -12
rect 8088 -240 8154 -228
rect 8224 -12 8290 0
rect 8224 -228 8240 -12
rect 8274 -228 8290 -12
rect 8224 -240 8290 -228
rect 8360 -12 8426 0
rect 8360 -228 8376 -12
rect 8410 -228 8426 -12
rect 8360 -240 8426 -228
rect 8496 -12 8562 0
rect 8496 -228 8512 -12
rect 8546 -228 8562 -12
rect 8496 -240 8562 -228
rect 8632 -12 8698 0
rect 8632 -228 8648 -12
rect 8682 -228 8698 -12
rect 8632 -240 8698 -228
rect 8768 -12 8834 0
rect 8768 -228 8784 -12
rect 8818 -228 8834 -12
rect 8768 -240 8834 -228
rect 8904 -12 8970 0
rect 8904 -228 8920 -12
rect 8954 -228 8970 -12
rect 8904 -240 8970 -228
rect 9040 -12 9106 0
rect 9040 -228 9056 -12
rect 9090 -228 9106 -12
rect 9040 -240 9106 -228
rect 9176 -12 9242 0
rect 9176 -228 9192 -12
rect 9226 -228 9242 -12
rect 9176 -240 9242 -228
rect 9312 -12 9378 0
rect 9312 -228 9328 -12
rect 9362 -228 9378 -12
rect 9312 -240 9378 -228
rect 9448 -12 9514 0
rect 9448 -228 9464 -12
rect 9498 -228 9514 -12
rect 9448 -240 9514 -228
rect 9584 -12 9650 0
rect 9584 -228 9600 -12
rect 9634 -228 9650 -12
rect 9584 -240 9650 -228
rect 9720 -12 9786 0
rect 9720 -228 9736 -12
rect 9770 -228 9786 -12
rect 9720 -240 9786 -228
rect 9856 -12 9922 0
rect 9856 -228 9872 -12
rect 9906 -228 9922 -12
rect 9856 -240 9922 -228
rect 9992 -12 10058 0
rect 9992 -228 10008 -12
rect 10042 -228 10058 -12
rect 9992 -240 10058 -228
rect 10128 -12 10194 0
rect 10128 -228 10144 -12
rect 10178 -228 10194 -12
rect 10128 -240 10194 -228
rect 10264 -12 10330 0
rect 10264 -228 10280 -12
rect 10314 -228 10330 -12
rect 10264 -240 10330 -228
rect 10400 -12 10466 0
rect 10400 -228 10416 -12
rect 10450 -228 10466 -12
rect 10400 -240 10466 -228
rect 10536 -12 10602 0
rect 10536 -228 10552 -12
rect 10586 -228 10602 -12
rect 10536 -240 10602 -228
rect 10672 -12 10738 0
rect 10672 -228 10688 -12
rect 10722 -228 10738 -12
rect 10672 -240 10738 -228
rect 10808 -12 10874 0
rect 10808 -228 10824 -12
rect 10858 -228 10874 -12
rect 10808 -240 10874 -228
rect 10944 -12 11010 0
rect 10944 -228 10960 -12
rect 10994 -228 11010 -12
rect 10944 -240 11010 -228
rect 11080 -12 11146 0
rect 11080 -228 11096 -12
rect 11130 -228 11146 -12
rect 11080 -240 11146 -228
rect 11216 -12 11282 0
rect 11216 -228 11232 -12
rect 11266 -228 11282 -12
rect 11216 -240 11282 -228
rect 11352 -12 11418 0
rect 11352 -228 11368 -12
rect 11402 -228 11418 -12
rect 11352 -240 11418 -228
rect 11488 -12 11554 0
rect 11488 -228 11504 -12
rect 11538 -228 11554 -12
rect 11488 -240 11554 -228
rect 11624 -12 11690 0
rect 11624 -228 11640 -12
rect 11674 -228 11690 -12
rect 11624 -240 11690 -228
rect 11760 -12 11826 0
rect 11760 -228 11776 -12
rect 11810 -228 11826 -12
rect 11760 -240 11826 -228
rect 11896 -12 11962 0
rect 11896 -228 11912 -12
rect 11946 -228 11962 -12
rect 11896 -240 11962 -228
rect 12032 -12 12098 0
rect 12032 -228 12048 -12
rect 12082 -228 12098 -12
rect 12032 -240 12098 -228
rect 12168 -12 12234 0
rect 12168 -228 12184 -12
rect 12218 -228 12234 -12
rect 12168 -240 12234 -228
rect 12304 -12 12370 0
rect 12304 -228 12320 -12
rect 12354 -228 12370 -12
rect 12304 -240 12370 -228
rect 12440 -12 12506 0
rect 12440 -228 12456 -12
rect 12490 -228 12506 -12
rect 12440 -240 12506 -228
rect 12576 -12 12642 0
rect 12576 -228 12592 -12
rect 12626 -228 12642 -12
rect 12576 -240 12642 -228
rect 12712 -12 12778 0
rect 12712 -228 12728 -12
rect 12762 -228 12778 -12
rect 12712 -240 12778 -228
rect 12848 -12 12914 0
rect 12848 -228 12864 -12
rect 12898 -228 12914 -12
rect 12848 -240 12914 -228
rect 12984 -12 13050 0
rect 12984 -228 13000 -12
rect 13034 -228 13050 -12
rect 12984 -240 13050 -228
rect 13120 -12 13186 0
rect 13120 -228 13136 -12
rect 13170 -228 13186 -12
rect 13120 -240 13186 -228
rect 13256 -12 13322 0
rect 13256 -228 13272 -12
rect 13306 -228 13322 -12
rect 13256 -240 13322 -228
rect 13392 -12 13458 0
rect 13392 -228 13408 -12
rect 13442 -228 13458 -12
rect 13392 -240 13458 -228
rect 13528 -12 13594 0
rect 13528 -228 13544 -12
rect 13578 -228 13594 -12
rect 13528 -240 13594 -228
rect 13664 -12 13730 0
rect 13664 -228 13680 -12
rect 13714 -228 13730 -12
rect 13664 -240 13730 -228
rect 13800 -12 13862 0
rect 13800 -228 13816 -12
rect 13850 -228 13862 -12
rect 13800 -240 13862 -228
<< pdiffc >>
rect 216 -228 250 -12
rect 352 -228 386 -12
rect 488 -228 522 -12
rect 624 -228 658 -12
rect 760 -228 794 -12
rect 896 -228 930 -12
rect 1032 -228 1066 -12
rect 1168 -228 1202 -12
rect 1304 -228 1338 -12
rect 1440 -228 1474 -12
rect 1576 -228 1610 -12
rect 1712 -228 1746 -12
rect 1848 -228 1882 -12
rect 1984 -228 2018 -12
rect 2120 -228 2154 -12
rect 2256 -228 2290 -12
rect 2392 -228 2426 -12
rect 2528 -228 2562 -12
rect 2664 -228 2698 -12
rect 2800 -228 2834 -12
rect 2936 -228 2970 -12
rect 3072 -228 3106 -12
rect 3208 -228 3242 -12
rect 3344 -228 3378 -12
rect 3480 -228 3514 -12
rect 3616 -228 3650 -12
rect 3752 -228 3786 -12
rect 3888 -228 3922 -12
rect 4024 -228 4058 -12
rect 4160 -228 4194 -12
rect 4296 -228 4330 -12
rect 4432 -228 4466 -12
rect 4568 -228 4602 -12
rect 4704 -228 4738 -12
rect 4840 -228 4874 -12
rect 4976 -228 5010 -12
rect 5112 -228 5146 -12
rect 5248 -228 5282 -12
rect 5384 -228 5418 -12
rect 5520 -228 5554 -12
rect 5656 -228 5690 -12
rect 5792 -228 5826 -12
rect 5928 -228 5962 -12
rect 6064 -228 6098 -12
rect 6200 -228 6234 -12
rect 6336 -228 6370 -12
rect 6472 -228 6506 -12
rect 6608 -228 6642 -12
rect 6744 -228 6778 -12
rect 6880 -228 6914 -12
rect 7016 -228 7050 -12
rect 7152 -228 7186 -12
rect 7288 -228 7322 -12
rect 7424 -228 7458 -12
rect 7560 -228 7594 -12
rect 7696 -228 7730 -12
rect 7832 -228 7866 -12
rect 7968 -228 8002 -12
rect 8104 -228 8138 -12
rect 8240 -228 8274 -12
rect 8376 -228 8410 -12
rect 8512 -228 8546 -12
rect 8648 -228 8682 -12
rect 8784 -228 8818 -12
rect 8920 -228 8954 -12
rect 9056 -228 9090 -12
rect 9192 -228 9226 -12
rect 9328 -228 9362 -12
rect 9464 -228 9498 -12
rect 9600 -228 9634 -12
rect 9736 -228 9770 -12
rect 9872 -228 9906 -12
rect 10008 -228 10042 -12
rect 10144 -228 10178 -12
rect 10280 -228 10314 -12
rect 10416 -228 10450 -12
rect 10552 -228 10586 -12
rect 10688 -228 10722 -12
rect 10824 -228 10858 -12
rect 10960 -228 10994 -12
rect 11096 -228 11130 -12
rect 11232 -228 11266 -12
rect 11368 -228 11402 -12
rect 11504 -228 11538 -12
rect 11640 -228 11674 -12
rect 11776 -228 11810 -12
rect 11912 -228 11946 -12
rect 12048 -228 12082 -12
rect 12184 -228 12218 -12
rect 12320 -228 12354 -12
rect 12456 -228 12490 -12
rect 12592 -228 12626 -12
rect 12728 -228 12762 -12
rect 12864 -228 12898 -12
rect 13000 -228 13034 -12
rect 13136 -228 13170 -12
rect 13272 -228 13306 -12
rect 13408 -228 13442 -12
rect 13544 -228 13578 -12
rect 13680 -228 13714 -12
rect 13816 -228 13850 -12
<< poly >>
rect 266 0 336 26
rect 402 0 472 26
rect 538 0 608 26
rect 674 0 744 26
rect 810 0 880 26
rect 946 0 1016 26
rect 1082 0 1152 26
rect 1218 0 1288 26
rect 1354 0 1424 26
rect 1490 0 1560 26
rect 1626 0 1696 26
rect 1762 0 1832 26
rect 1898 0 1968 26
rect 2034 0 2104 26
rect 2170 0 2240 26
rect 2306 0 2376 26
rect 2442 0 2512 26
rect 2578 0 2648 26
rect 2714 0 2784 26
rect 2850 0 2920 26
rect 2986 0 3056 26
rect 3122 0 3192 26
rect 3258 0 3328 26
rect 3394 0 3464 26
rect 3530 0 3600 26
rect 3666 0 3736 26
rect 3802 0 3872 26
rect 3938 0 4008 26
rect 4074 0 4144 26
rect 4210 0 4280 26
rect 4346 0 4416 26
rect 4482 0 4552 26
rect 4618 0 4688 26
rect 4754 0 4824 26
rect 4890 0 4960 26
rect 5026 0 5096 26
rect 5162 0 5232 26
rect 5298 0 5368 26
rect 5434 0 5504 26
rect 5570 0 5640 26
rect 5706 0 5776 26
rect 5842 0 5912 26
rect 5978 0 6048 26
rect 6114 0 6184 26
rect 6250 0 6320 26
rect 6386 0 6456 26
rect 6522 0 6592 26
rect 6658 0 6728 26
rect 6794 0 6864 26
rect 6930 0 7000 26
rect 7066 0 7136 26
rect 7202 0 7272 26
rect 7338 0 7408 26
rect 7474 0 7544 26
rect 7610 0 7680 26
rect 7746 0 7816 26
rect 7882 0 7952 26
rect 8018 0 8088 26
rect 8154 0 8224 26
rect 8290 0 8360 26
rect 8426 0 8496 26
rect 8562 0 8632 26
rect 8698 0 8768 26
rect 8834 0 8904 26
rect 8970 0 9040 26
rect 9106 0 9176 26
rect 9242 0 9312 26
rect 9378 0 9448 26
rect 9514 0 9584 26
rect 9650 0 9720 26
rect 9786 0 9856 26
rect 9922 0 9992 26
rect 10058 0 10128 26
rect 10194 0 10264 26
rect 10330 0 10400 26
rect 10466 0 10536 26
rect 10602 0 10672 26
rect 10738 0 10808 26
rect 10874 0 10944 26
rect 11010 0 11080 26
rect 11146 0 11216 26
rect 11282 0 11352 26
rect 11418 0 11488 26
rect 11554 0 11624 26
rect 11690 0 11760 26
rect 11826 0 11896 26
rect 11962 0 12032 26
rect 12098 0 12168 26
rect 12234 0 12304 26
rect 12370 0 12440 26
rect 12506 0 12576 26
rect 12642 0 12712 26
rect 12778 0 12848 26
rect 12914 0 12984 26
rect 13050 0 13120 26
rect 13186 0 13256 26
rect 13322 0 13392 26
rect 13458 0 13528 26
rect 13594 0 13664 26
rect 13730 0 13800 26
rect 266 -362 336 -240
rect 402 -362 472 -240
rect 538 -362 608 -240
rect 674 -362 744 -240
rect 810 -362 880 -240
rect 946 -362 1016 -240
rect 1082 -362 1152 -240
rect 1218 -362 1288 -240
rect 1354 -362 1424 -240
rect 1490 -362 1560 -240
rect 1626 -362 1696 -240
rect 1762 -362 1832 -240
rect 1898 -362 1968 -240
rect 2034 -362 2104 -240
rect 2170 -362 2240 -240
rect 2306 -362 2376 -240
rect 2442 -362 2512 -240
rect 2578 -362 2648 -240
rect 2714 -362 2784 -240
rect 2850 -362 2920 -240
rect 2986 -362 3056 -240
rect 3122 -362 3192 -240
rect 3258 -362 3328 -240
rect 3394 -362 3464 -240
rect 3530 -362 3600 -240
rect 3666 -362 3736 -240
rect 3802 -362 3872 -240
rect 3938 -362 4008 -240
rect 4074 -362 4144 -240
rect 4210 -362 4280 -240
rect 4346 -362 4416 -240
rect 4482 -362 4552 -240
rect 4618 -362 4688 -240
rect 4754 -362 4824 -240
rect 4890 -362 4960 -240
rect 5026 -362 5096 -240
rect 5162 -362 5232 -240
rect 5298 -362 5368 -240
rect 5434 -362 5504 -240
rect 5570 -362 5640 -240
rect 5706 -362 5776 -240
rect 5842 -362 5912 -240
rect 5978 -362 6048 -240
rect 6114 -362 6184 -240
rect 6250 -362 6320 -240
rect 6386 -362 6456 -240
rect 6522 -362 6592 -240
rect 6658 -362 6728 -240
rect 6794 -362 6864 -240
rect 6930 -362 7000 -240
rect 7066 -362 7136 -240
rect 7202 -362 7272 -240
rect 7338 -362 7408 -240
rect 7474 -362 7544 -240
rect 7610 -362 7680 -240
rect 7746 -362 7816 -240
rect 7882 -362 7952 -240
rect 8018 -362 8088 -240
rect 8154 -362 8224 -240
rect 8290 -362 8360 -240
rect 8426 -362 8496 -240
rect 8562 -362 8632 -240
rect 8698 -362 8768 -240
rect 8834 -362 8904 -240
rect 8970 -362 9040 -240
rect 9106 -362 9176 -240
rect 9242 -362 9312 -240
rect 9378 -362 9448 -240
rect 9514 -362 9584 -240
rect 9650 -362 9720 -240
rect 9786 -362 9856 -240
rect 9922 -362 9992 -240
rect 10058 -362 10128 -240
rect 10194 -362 10264 -240
rect 10330 -362 10400 -240
rect 10466 -362 10536 -240
rect 10602 -362 10672 -240
rect 10738 -362 10808 -240
rect 10874 -362 10944 -240
rect 11010 -362 11080 -240
rect 11146 -362 11216 -240
rect 11282 -362 11352 -240
rect 11418 -362 11488 -240
rect 11554 -362 11624 -240
rect 11690 -362 11760 -240
rect 11826 -362 11896 -240
rect 11962 -362 12032 -240
rect 12098 -362 12168 -240
rect 12234 -362 12304 -240
rect 12370 -362 12440 -240
rect 12506 -362 12576 -240
rect 12642 -362 12712 -240
rect 12778 -362 12848 -240
rect 12914 -362 12984 -240
rect 13050 -362 13120 -240
rect 13186 -362 13256 -240
rect 13322 -362 13392 -240
rect 13458 -362 13528 -240
rect 13594 -362 13664 -240
rect 13730 -362 13800 -240
<< locali >>
rect 216 -12 250 4
rect 216 -244 250 -228
rect 352 -12 386 4
rect 352 -244 386 -228
rect 488 -12 522 4
rect 488 -244 522 -228
rect 624 -12 658 4
rect 624 -244 658 -228
rect 760 -12 794 4
rect 760 -244 794 -228
rect 896 -12 930 4
rect 896 -244 930 -228
rect 1032 -12 1066 4
rect 1032 -244 1066 -228
rect 1168 -12 1202 4
rect 1168 -244 1202 -228
rect 1304 -12 1338 4
rect 1304 -244 1338 -228
rect 1440 -12 1474 4
rect 1440 -244 1474 -228
rect 1576 -12 1610 4
rect 1576 -244 1610 -228
rect 1712 -12 1746 4
rect 1712 -244 1746 -228
rect 1848 -12 1882 4
rect 1848 -244 1882 -228
rect 1984 -12 2018 4
rect 1984 -244 2018 -228
rect 2120 -12 2154 4
rect 2120 -244 2154 -228
rect 2256 -12 2290 4
rect 2256 -244 2290 -228
rect 2392 -12 2426 4
rect 2392 -244 2426 -228
rect 2528 -12 2562 4
rect 2528 -244 2562 -228
rect 2664 -12 2698 4
rect 2664 -244 2698 -228
rect 2800 -12 2834 4
rect 2800 -244 2834 -228
rect 2936 -12 2970 4
rect 2936 -244 2970 -228
rect 3072 -12 3106 4
rect 3072 -244 3106 -228
rect 3208 -12 3242 4
rect 3208 -244 3242 -228
rect 3344 -12 3378 4
rect 3344 -244 3378 -228
rect 3480 -12 3514 4
rect 3480 -244 3514 -228
rect 3616 -12 3650 4
rect 3616 -244 3650 -228
rect 3752 -12 3786 4
rect 3752 -244 3786 -228
rect 3888 -12 3922 4
rect 3888 -244 3922 -228
rect 4024 -12 4058 4
rect 4024 -244 4058 -228
rect 4160 -12 4194 4
rect 4160 -244 4194 -228
rect 4296 -12 4330 4
rect 4296 -244 4330 -228
rect 4432 -12 4466 4
rect 4432 -244 4466 -228
rect 4568 -12 4602 4
rect 4568 -244 4602 -228
rect 4704 -12 4738 4
rect 4704 -244 4738 -228
rect 4840 -12 4874 4
rect 4840 -244 4874 -228
rect 4976 -12 5010 4
rect 4976 -244 5010 -228
rect 5112 -12 5146 4
rect 5112 -244 5146 -228
rect 5248 -12 5282 4
rect 5248 -244 5282 -228
rect 5384 -12 5418 4
rect 5384 -244 5418 -228
rect 5520 -12 5554 4
rect 5520 -244 5554 -228
rect 5656 -12 5690 4
rect 5656 -244 5690 -228
rect 5792 -12 5826 4
rect 5792 -244 5826 -228
rect 5928 -12 5962 4
rect 5928 -244 5962 -228
rect 6064 -12 6098 4
rect 6064 -244 6098 -228
rect 6200 -12 6234 4
rect 6200 -244 6234 -228
rect 6336 -12 6370 4
rect 6336 -244 6370 -228
rect 6472 -12 6506 4
rect 6472 -244 6506 -228
rect 6608 -12 6642 4
rect 6608 -244 6642 -228
rect 6744 -12 6778 4
rect 6744 -244 6778 -228
rect 6880 -12 6914 4
rect 6880 -244 6914 -228
rect 7016 -12 7050 4
rect 7016 -244 7050 -228
rect 7152 -12 7186 4
rect 7152 -244 7186 -228
rect 7288 -12 7322 4
rect 7288 -244 7322 -228
rect 7424 -12 7458 4
rect 7424 -244 7458 -228
rect 7560 -12 7594 4
rect 7560 -244 7594 -228
rect 7696 -12 7730 4
rect 7696 -244 7730 -228
rect 7832 -12 7866 4
rect 7832 -244 7866 -228
rect 7968 -12 8002 4
rect 7968 -244 8002 -228
rect 8104 -12 8138 4
rect 8104 -244 8138 -228
rect 8240 -12 8274 4
rect 8240 -244 8274 -228
rect 8376 -12 8410 4
rect 8376 -244 8410 -228
rect 8512 -12 8546 4
rect 8512 -244 8546 -228
rect 8648 -12 8682 4
rect 8648 -244 8682 -228
rect 8784 -12 8818 4
rect 8784 -244 8818 -228
rect 8920 -12 8954 4
rect 8920 -244 8954 -228
rect 9056 -12 9090 4
rect 9056 -244 9090 -228
rect 9192 -12 9226 4
rect 9192 -244 9226 -228
rect 9328 -12 9362 4
rect 9328 -244 9362 -228
rect 9464 -12 9498 4
rect 9464 -244 9498 -228
rect 9600 -12 9634 4
rect 9600 -244 9634 -228
rect 9736 -12 9770 4
rect 9736 -244 9770 -228
rect 9872 -12 9906 4
rect 9872 -244 9906 -228
rect 10008 -12 10042 4
rect 10008 -244 10042 -228
rect 10144 -12 10178 4
rect 10144 -244 10178 -228
rect 10280 -12 10314 4
rect 10280 -244 10314 -228
rect 10416 -12 10450 4
rect 10416 -244 10450 -228
rect 10552 -12 10586 4
rect 10552 -244 10586 -228
rect 10688 -12 10722 4
rect 10688 -244 10722 -228
rect 10824 -12 10858 4
rect 10824 -244 10858 -228
rect 10960 -12 10994 4
rect 10960 -244 10994 -228
rect 11096 -12 11130 4
rect 11096 -244 11130 -228
rect 11232 -12 11266 4
rect 11232 -244 11266 -228
rect 11368 -12 11402 4
rect 11368 -244 11402 -228
rect 11504 -12 11538 4
rect 11504 -244 11538 -228
rect 11640 -12 11674 4
rect 11640 -244 11674 -228
rect 11776 -12 11810 4
rect 11776 -244 11810 -228
rect 11912 -12 11946 4
rect 11912 -244 11946 -228
rect 12048 -12 12082 4
rect 12048 -244 12082 -228
rect 12184 -12 12218 4
rect 12184 -244 12218 -228
rect 12320 -12 12354 4
rect 12320 -244 12354 -228
rect 12456 -12 12490 4
rect 12456 -244 12490 -228
rect 12592 -12 12626 4
rect 12592 -244 12626 -228
rect 12728 -12 12762 4
rect 12728 -244 12762 -228
rect 12864 -12 12898 4
rect 12864 -244 12898 -228
rect 13000 -12 13034 4
rect 13000 -244 13034 -228
rect 13136 -12 13170 4
rect 13136 -244 13170 -228
rect 13272 -12 13306 4
rect 13272 -244 13306 -228
rect 13408 -12 13442 4
rect 13408 -244 13442 -228
rect 13544 -12 13578 4
rect 13544 -244 13578 -228
rect 13680 -12 13714 4
rect 13680 -244 13714 -228
rect 13816 -12 13850 4
rect 13816 -244 13850 -228
<< viali >>
rect 216 -228 250 -12
rect 352 -228 386 -12
rect 488 -228 522 -12
rect 624 -228 658 -12
rect 760 -228 794 -12
rect 896 -228 930 -12
rect 1032 -228 1066 -12
rect 1168 -228 1202 -12
rect 1304 -228 1338 -12
rect 1440 -228 1474 -12
rect 1576 -228 1610 -12
rect 1712 -228 1746 -12
rect 1848 -228 1882 -12
rect 1984 -228 2018 -12
rect 2120 -228 2154 -12
rect 2256 -228 2290 -12
rect 2392 -228 2426 -12
rect 2528 -228 2562 -12
rect 2664 -228 2698 -12
rect 2800 -228 2834 -12
rect 2936 -228 2970 -12
rect 3072 -228 3106 -12
rect 3208 -228 3242 -12
rect 3344 -228 3378 -12
rect 3480 -228 3514 -12
rect 3616 -228 3650 -12
rect 3752 -228 3786 -12
rect 3888 -228 3922 -12
rect 4024 -228 4058 -12
rect 4160 -228 4194 -12
rect 4296 -228 4330 -12
rect 4432 -228 4466 -12
rect 4568 -228 4602 -12
rect 4704 -228 4738 -12
rect 4840 -228 4874 -12
rect 4976 -228 5010 -12
rect 5112 -228 5146 -12
rect 5248 -228 5282 -12
rect 5384 -228 5418 -12
rect 5520 -228 5554 -12
rect 5656 -228 5690 -12
rect 5792 -228 5826 -12
rect 5928 -228 5962 -12
rect 6064 -228 6098 -12
rect 6200 -228 6234 -12
rect 6336 -228 6370 -12
rect 6472 -228 6506 -12
rect 6608 -228 6642 -12
rect 6744 -228 6778 -12
rect 6880 -228 6914 -12
rect 7016 -228 7050 -12
rect 7152 -228 7186 -12
rect 7288 -228 7322 -12
rect 7424 -228 7458 -12
rect 7560 -228 7594 -12
rect 7696 -228 7730 -12
rect 7832 -228 7866 -12
rect 7968 -228 8002 -12
rect 8104 -228 8138 -12
rect 8240 -228 8274 -12
rect 8376 -228 8410 -12
rect 8512 -228 8546 -12
rect 8648 -228 8682 -12
rect 8784 -228 8818 -12
rect 8920 -228 8954 -12
rect 9056 -228 9090 -12
rect 9192 -228 9226 -12
rect 9328 -228 9362 -12
rect 9464 -228 9498 -12
rect 9600 -228 9634 -12
rect 9736 -228 9770 -12
rect 9872 -228 9906 -12
rect 10008 -228 10042 -12
rect 10144 -228 10178 -12
rect 10280 -228 10314 -12
rect 10416 -228 10450 -12
rect 10552 -228 10586 -12
rect 10688 -228 10722 -12
rect 10824 -228 10858 -12
rect 10960 -228 10994 -12
rect 11096 -228 11130 -12
rect 11232 -228 11266 -12
rect 11368 -228 11402 -12
rect 11504 -228 11538 -12
rect 11640 -228 11674 -12
rect 11776 -228 11810 -12
rect 11912 -228 11946 -12
rect 12048 -228 12082 -12
rect 12184 -228 12218 -12
rect 12320 -228 12354 -12
rect 12456 -228 12490 -12
rect 12592 -228 12626 -12
rect 12728 -228 12762 -12
rect 12864 -228 12898 -12
rect 13000 -228 13034 -12
rect 13136 -228 13170 -12
rect 13272 -228 13306 -12
rect 13408 -228 13442 -12
rect 13544 -228 13578 -12
rect 13680 -228 13714 -12
rect 13816 -228 13850 -12
<< metal1 >>
rect 210 -12 256 170
rect 210 -228 216 -12
rect 250 -228 256 -12
rect 210 -240 256 -228
rect 346 -12 392 0
rect 346 -228 352 -12
rect 386 -228 392 -12
rect 346 -335 392 -228
rect 482 -12 528 170
rect 482 -228 488 -12
rect 522 -228 528 -12
rect 482 -240 528 -228
rect 618 -12 664 0
rect 618 -228 624 -12
rect 658 -228 664 -12
rect 618 -335 664 -228
rect 754 -12 800 170
rect 754 -228 760 -12
rect 794 -228 800 -12
rect 754 -240 800 -228
rect 890 -12 936 0
rect 890 -228 896 -12
rect 930 -228 936 -12
rect 890 -335 936 -228
rect 1026 -12 1072 170
rect 1026 -228 1032 -12
rect 1066 -228 1072 -12
rect 1026 -240 1072 -228
rect 1162 -12 1208 0
rect 1162 -228 1168 -12
rect 1202 -228 1208 -12
rect 1162 -335 1208 -228
rect 1298 -12 1344 170
rect 1298 -228 1304 -12
rect 1338 -228 1344 -12
rect 1298 -240 1344 -228
rect 1434 -12 1480 0
rect 1434 -228 1440 -12
rect 1474 -228 1480 -12
rect 1434 -335 1480 -228
rect 1570 -12 1616 170
rect 1570 -228 1576 -12
rect 1610 -228 1616 -12
rect 1570 -240 1616 -228
rect 1706 -12 1752 0
rect 1706 -228 1712 -12
rect 1746 -228 1752 -12
rect 1706 -335 1752 -228
rect 1842 -12 1888 170
rect 1842 -228 1848 -12
rect 1882 -228 1888 -12
rect 1842 -240 1888 -228
rect 1978 -12 2024 0
rect 1978 -228 1984 -12
rect 2018 -228 2024 -12
rect 1978 -335 2024 -228
rect 2114 -12 2160 170
rect 2114 -228 2120 -12
rect 2154 -228 2160 -12
rect 2114 -240 2160 -228
rect 2250 -12 2296 0
rect 2250 -228 2256 -12
rect 2290 -228 2296 -12
rect 2250 -335 2296 -228
rect 2386 -12 2432 170
rect 2386 -228 2392 -12
rect 2426 -228 2432 -12
rect 2386 -240 2432 -228
rect 2522 -12 2568 0
rect 2522 -228 2528 -12
rect 2562 -228 2568 -12
rect 2522 -335 2568 -228
rect 2658 -12 2704 170
rect 2658 -228 2664 -12
rect 2698 -228 2704 -12
rect 2658 -240 2704 -228
rect 2794 -12 2840 0
rect 2794 -228 2800 -12
rect 2834 -228 2840 -12
rect 2794 -335 2840 -228
rect 2930 -12 2976 170
rect 2930 -228 2936 -12
rect 2970 -228 2976 -12
rect 2930 -240 2976 -228
rect 3066 -12 3112 0
rect 3066 -228 3072 -12
rect 3106 -228 3112 -12
rect 3066 -335 3112 -228
rect 3202 -12 3248 170
rect 3202 -228 3208 -12
rect 3242 -228 3248 -12
rect 3202 -240 3248 -228
rect 3338 -12 3384 0
rect 3338 -228 3344 -12
rect 3378 -228 3384 -12
rect 3338 -335 3384 -228
rect 3474 -12 3520 170
rect 3474 -228 3480 -12
rect 3514 -228 3520 -12
rect 3474 -240 3520 -228
rect 3610 -12 3656 0
rect 3610 -228 3616 -12
rect 3650 -228 3656 -12
rect 3610 -335 3656 -228
rect 3746 -12 3792 170
rect 3746 -228 3752 -12
rect 3786 -228 3792 -12
rect 3746 -240 3792 -228
rect 3882 -12 3928 0
rect 3882 -228 3888 -12
rect 3922 -228 3928 -12
rect 3882 -335 3928 -228
rect 4018 -12 4064 170
rect 4018 -228 4024 -12
rect 4058 -228 4064 -12
rect 4018 -240 4064 -228
rect 4154 -12 4200 0
rect 4154 -228 4160 -12
rect 4194 -228 4200 -12
rect 4154 -335 4200 -228
rect 4290 -12 4336 170
rect 4290 -228 4296 -12
rect 4330 -228 4336 -12
rect 4290 -240 4336 -228
rect 4426 -12 4472 0
rect 4426 -228 4432 -12
rect 4466 -228 4472 -12
rect 4426 -335 4472 -228
rect 4562 -12 4608 170
rect 4562 -228 4568 -12
rect 4602 -228 4608 -12
rect 4562 -240 4608 -228
rect 4698 -12 4744 0
rect 4698 -228 4704 -12
rect 4738 -228 4744 -12
rect 4698 -335 4744 -228
rect 4834 -12 4880 170
rect 4834 -228 4840 -12
rect 4874 -228 4880 -12
rect 4834 -240 4880 -228
rect 4970 -12 5016 0
rect 4970 -228 4976 -12
rect 5010 -228 5016 -12
rect 4970 -335 5016 -228
rect 5106 -12 5152 170
rect 5106 -228 5112 -12
rect 5146 -228 5152 -12
rect 5106 -240 5152 -228
rect 5242 -12 5288 0
rect 5242 -228 5248 -12
rect 5282 -228 5288 -12
rect 5242 -335 5288 -228
rect 5378 -12 5424 170
rect 5378 -228 5384 -12
rect 5418 -228 5424 -12
rect 5378 -240 5424 -228
rect 5514 -12 5560 0
rect 5514 -228 5520 -12
rect 5554 -228 5560 -12
rect 5514 -335 5560 -228
rect 5650 -12 5696 170
rect 5650 -228 5656 -12
rect 5690 -228 5696 -12
rect 5650 -240 5696 -228
rect 5786 -12 5832 0
rect 5786 -228 5792 -12
rect 5826 -228 5832 -12
rect 5786 -335 5832 -228
rect 5922 -12 5968 170
rect 5922 -228 5928 -12
rect 5962 -228 5968 -12
rect 5922 -240 5968 -228
rect 6058 -12 6104 0
rect 6058 -228 6064 -12
rect 6098 -228 6104 -12
rect 6058 -335 6104 -228
rect 6194 -12 6240 170
rect 6194 -228 6200 -12
rect 6234 -228 6240 -12
rect 6194 -240 6240 -228
rect 6330 -12 6376 0
rect 6330 -228 6336 -12
rect 6370 -228 6376 -12
rect 6330 -335 6376 -228
rect 6466 -12 6512 170
rect 6466 -228 6472 -12
rect 6506 -228 6512 -12
rect 6466 -240 6512 -228
rect 6602 -12 6648 0
rect 6602 -228 6608 -12
rect 6642 -228 6648 -12
rect 6602 -335 6648 -228
rect 6738 -12 6784 170
rect 6738 -228 6744 -12
rect 6778 -228 6784 -12
rect 6738 -240 6784 -228
rect 6874 -12 6920 0
rect 6874 -228 6880 -12
rect 6914 -228 6920 -12
rect 6874 -335 6920 -228
rect 7010 -12 7056 170
rect 7010 -228 7016 -12
rect 7050 -228 7056 -12
rect 7010 -240 7056 -228
rect 7146 -12 7192 0
rect 7146 -228 7152 -12
rect 7186 -228 7192 -12
rect 7146 -335 7192 -228
rect 7282 -12 7328 170
rect 7282 -228 7288 -12
rect 7322 -228 7328 -12
rect 7282 -240 7328 -228
rect 7418 -12 7464 0
rect 7418 -228 7424 -12
rect 7458 -228 7464 -12
rect 7418 -335 7464 -228
rect 7554 -12 7600 170
rect 7554 -228 7560 -12
rect 7594 -228 7600 -12
rect 7554 -240 7600 -228
rect 7690 -12 7736 0
rect 7690 -228 7696 -12
rect 7730 -228 7736 -12
rect 7690 -335 7736 -228
rect 7826 -12 7872 170
rect 7826 -228 7832 -12
rect 7866 -228 7872 -12
rect 7826 -240 7872 -228
rect 7962 -12 8008 0
rect 7962 -228 7968 -12
rect 8002 -228 8008 -12
rect 7962 -335 8008 -228
rect 8098 -12 8144 170
rect 8098 -228 8104 -12
rect 8138 -228 8144 -12
rect 8098 -240 8144 -228
rect 8234 -12 8280 0
rect 8234 -228 8240 -12
rect 8274 -228 8280 -12
rect 8234 -335 8280 -228
rect 8370 -12 8416 170
rect 8370 -228 8376 -12
rect 8410 -228 8416 -12
rect 8370 -240 8416 -228
rect 8506 -12 8552 0
rect 8506 -228 8512 -12
rect 8546 -228 8552 -12
rect 8506 -335 8552 -228
rect 8642 -12 8688 170
rect 8642 -228 8648 -12
rect 8682 -228 8688 -12
rect 8642 -240 8688 -228
rect 8778 -12 8824 0
rect 8778 -228 8784 -12
rect 8818 -228 8824 -12
rect 8778 -335 8824 -228
rect 8914 -12 8960 170
rect 8914 -228 8920 -12
rect 8954 -228 8960 -12
rect 8914 -240 8960 -228
rect 9050 -12 9096 0
rect 9050 -228 9056 -12
rect 9090 -228 9096 -12
rect 9050 -335 9096 -228
rect 9186 -12 9232 170
rect 9186 -228 9192 -12
rect 9226 -228 9232 -12
rect 9186 -240 9232 -228
rect 9322 -12 9368 0
rect 9322 -228 9328 -12
rect 9362 -228 9368 -12
rect 9322 -335 9368 -228
rect 9458 -12 9504 170
rect 9458 -228 9464 -12
rect 9498 -228 9504 -12
rect 9458 -240 9504 -228
rect 9594 -12 9640 0
rect 9594 -228 9600 -12
rect 9634 -228 9640 -12
rect 9594 -335 9640 -228
rect 9730 -12 9776 170
rect 9730 -228 9736 -12
rect 9770 -228 9776 -12
rect 9730 -240 9776 -228
rect 9866 -12 9912 0
rect 9866 -228 9872 -12
rect 9906 -228 9912 -12
rect 9866 -335 9912 -228
rect 10002 -12 10048 170
rect 10002 -228 10008 -12
rect 10042 -228 10048 -12
rect 10002 -240 10048 -228
rect 10138 -12 10184 0
rect 10138 -228 10144 -12
rect 10178 -228 10184 -12
rect 10138 -335 10184 -228
rect 10274 -12 10320 170
rect 10274 -228 10280 -12
rect 10314 -228 10320 -12
rect 10274 -240 10320 -228
rect 10410 -12 10456 0
rect 10410 -228 10416 -12
rect 10450 -228 10456 -12
rect 10410 -335 10456 -228
rect 10546 -12 10592 170
rect 10546 -228 10552 -12
rect 10586 -228 10592 -12
rect 10546 -240 10592 -228
rect 10682 -12 10728 0
rect 10682 -228 10688 -12
rect 10722 -228 10728 -12
rect 10682 -335 10728 -228
rect 10818 -12 10864 170
rect 10818 -228 10824 -12
rect 10858 -228 10864 -12
rect 10818 -240 10864 -228
rect 10954 -12 11000 0
rect 10954 -228 10960 -12
rect 10994 -228 11000 -12
rect 10954 -335 11000 -228
rect 11090 -12 11136 170
rect 11090 -228 11096 -12
rect 11130 -228 11136 -12
rect 11090 -240 11136 -228
rect 11226 -12 11272 0
rect 11226 -228 11232 -12
rect 11266 -228 11272 -12
rect 11226 -335 11272 -228
rect 11362 -12 11408 170
rect 11362 -228 11368 -12
rect 11402 -228 11408 -12
rect 11362 -240 11408 -228
rect 11498 -12 11544 0
rect 11498 -228 11504 -12
rect 11538 -228 11544 -12
rect 11498 -335 11544 -228
rect 11634 -12 11680 170
rect 11634 -228 11640 -12
rect 11674 -228 11680 -12
rect 11634 -240 11680 -228
rect 11770 -12 11816 0
rect 11770 -228 11776 -12
rect 11810 -228 11816 -12
rect 11770 -335 11816 -228
rect 11906 -12 11952 170
rect 11906 -228 11912 -12
rect 11946 -228 11952 -12
rect 11906 -240 11952 -228
rect 12042 -12 12088 0
rect 12042 -228 12048 -12
rect 12082 -228 12088 -12
rect 12042 -335 12088 -228
rect 12178 -12 12224 170
rect 12178 -228 12184 -12
rect 12218 -228 12224 -12
rect 12178 -240 12224 -228
rect 12314 -12 12360 0
rect 12314 -228 12320 -12
rect 12354 -228 12360 -12
rect 12314 -335 12360 -228
rect 12450 -12 12496 170
rect 12450 -228 12456 -12
rect 12490 -228 12496 -12
rect 12450 -240 12496 -228
rect 12586 -12 12632 0
rect 12586 -228 12592 -12
rect 12626 -228 12632 -12
rect 12586 -335 12632 -228
rect 12722 -12 12768 170
rect 12722 -228 12728 -12
rect 12762 -228 12768 -12
rect 12722 -240 12768 -228
rect 12858 -12 12904 0
rect 12858 -228 12864 -12
rect 12898 -228 12904 -12
rect 12858 -335 12904 -228
rect 12994 -12 13040 170
rect 12994 -228 13000 -12
rect 13034 -228 13040 -12
rect 12994 -240 13040 -228
rect 13130 -12 13176 0
rect 13130 -228 13136 -12
rect 13170 -228 13176 -12
rect 13130 -335 13176 -228
rect 13266 -12 13312 170
rect 13266 -228 13272 -12
rect 13306 -228 13312 -12
rect 13266 -240 13312 -228
rect 13402 -12 13448 0
rect 13402 -228 13408 -12
rect 13442 -228 13448 -12
rect 13402 -335 13448 -228
rect 13538 -12 13584 170
rect 13538 -228 13544 -12
rect 13578 -228 13584 -12
rect 13538 -240 13584 -228
rect 13674 -12 13720 0
rect 13674 -228 13680 -12
rect 13714 -228 13720 -12
rect 13674 -335 13720 -228
rect 13810 -12 13856 170
rect 13810 -228 13816 -12
rect 13850 -228 13856 -12
rect 13810 -240 13856 -228
<< properties >>
string FIXED_BBOX 164 -362 13902 170
<< end >>
