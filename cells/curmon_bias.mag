magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1260 -1260 29032 3146
<< metal1 >>
rect 17751 1880 17815 1886
rect 17751 1828 17757 1880
rect 17809 1828 17815 1880
rect 17751 1822 17815 1828
rect 15763 1756 15827 1762
rect 15763 1704 15769 1756
rect 15821 1704 15827 1756
rect 15763 1698 15827 1704
rect 11787 1632 11851 1638
rect 11787 1580 11793 1632
rect 11845 1580 11851 1632
rect 11787 1574 11851 1580
rect 5823 1508 5887 1514
rect 5823 1456 5829 1508
rect 5881 1456 5887 1508
rect 5823 1450 5887 1456
rect 9799 1508 9863 1514
rect 9799 1456 9805 1508
rect 9857 1456 9863 1508
rect 9799 1450 9863 1456
rect 1997 1384 2061 1390
rect 1997 1332 2003 1384
rect 2055 1332 2061 1384
rect 1997 1326 2061 1332
rect 3835 1384 3899 1390
rect 3835 1332 3841 1384
rect 3893 1332 3899 1384
rect 3835 1326 3899 1332
rect 3985 1384 4049 1390
rect 3985 1332 3991 1384
rect 4043 1332 4049 1384
rect 3985 1326 4049 1332
rect 18 1206 1902 1266
rect 18 56 64 1206
rect 2006 1120 2052 1326
rect 3844 1206 3890 1326
rect 3994 1120 4040 1326
rect 5832 1206 5878 1450
rect 5973 1384 6037 1390
rect 5973 1332 5979 1384
rect 6031 1332 6037 1384
rect 5973 1326 6037 1332
rect 7811 1384 7875 1390
rect 7811 1332 7817 1384
rect 7869 1332 7875 1384
rect 7811 1326 7875 1332
rect 7961 1384 8025 1390
rect 7961 1332 7967 1384
rect 8019 1332 8025 1384
rect 7961 1326 8025 1332
rect 5982 1120 6028 1326
rect 7820 1206 7866 1326
rect 7970 1120 8016 1326
rect 9808 1206 9854 1450
rect 9949 1384 10013 1390
rect 9949 1332 9955 1384
rect 10007 1332 10013 1384
rect 9949 1326 10013 1332
rect 9958 1120 10004 1326
rect 11796 1206 11842 1574
rect 11937 1384 12001 1390
rect 11937 1332 11943 1384
rect 11995 1332 12001 1384
rect 11937 1326 12001 1332
rect 13775 1384 13839 1390
rect 13775 1332 13781 1384
rect 13833 1332 13839 1384
rect 13775 1326 13839 1332
rect 13925 1384 13989 1390
rect 13925 1332 13931 1384
rect 13983 1332 13989 1384
rect 13925 1326 13989 1332
rect 11946 1120 11992 1326
rect 13784 1206 13830 1326
rect 13934 1120 13980 1326
rect 15772 1206 15818 1698
rect 15913 1384 15977 1390
rect 15913 1332 15919 1384
rect 15971 1332 15977 1384
rect 15913 1326 15977 1332
rect 15922 1120 15968 1326
rect 17760 1206 17806 1822
rect 19739 1508 19803 1514
rect 19739 1456 19745 1508
rect 19797 1456 19803 1508
rect 19739 1450 19803 1456
rect 23715 1508 23779 1514
rect 23715 1456 23721 1508
rect 23773 1456 23779 1508
rect 23715 1450 23779 1456
rect 17901 1384 17965 1390
rect 17901 1332 17907 1384
rect 17959 1332 17965 1384
rect 17901 1326 17965 1332
rect 17910 1120 17956 1326
rect 19748 1206 19794 1450
rect 19889 1384 19953 1390
rect 19889 1332 19895 1384
rect 19947 1332 19953 1384
rect 19889 1326 19953 1332
rect 21727 1384 21791 1390
rect 21727 1332 21733 1384
rect 21785 1332 21791 1384
rect 21727 1326 21791 1332
rect 21877 1384 21941 1390
rect 21877 1332 21883 1384
rect 21935 1332 21941 1384
rect 21877 1326 21941 1332
rect 19898 1120 19944 1326
rect 21736 1206 21782 1326
rect 21886 1120 21932 1326
rect 23724 1206 23770 1450
rect 23865 1384 23929 1390
rect 23865 1332 23871 1384
rect 23923 1332 23929 1384
rect 23865 1326 23929 1332
rect 25703 1384 25767 1390
rect 25703 1332 25709 1384
rect 25761 1332 25767 1384
rect 25703 1326 25767 1332
rect 23874 1120 23920 1326
rect 25712 1206 25758 1326
rect 25862 1206 27746 1266
rect 124 56 170 112
rect 2112 56 2158 112
rect 4100 56 4146 112
rect 6088 56 6134 112
rect 8076 56 8122 112
rect 10064 56 10110 112
rect 12052 56 12098 112
rect 14040 56 14086 112
rect 16028 56 16074 112
rect 18016 56 18062 112
rect 20004 56 20050 112
rect 21992 56 22038 112
rect 23980 56 24026 112
rect 25862 56 25908 1206
rect 25968 56 26014 112
rect 0 10 27772 56
<< via1 >>
rect 17757 1828 17809 1880
rect 15769 1704 15821 1756
rect 11793 1580 11845 1632
rect 5829 1456 5881 1508
rect 9805 1456 9857 1508
rect 2003 1332 2055 1384
rect 3841 1332 3893 1384
rect 3991 1332 4043 1384
rect 5979 1332 6031 1384
rect 7817 1332 7869 1384
rect 7967 1332 8019 1384
rect 9955 1332 10007 1384
rect 11943 1332 11995 1384
rect 13781 1332 13833 1384
rect 13931 1332 13983 1384
rect 15919 1332 15971 1384
rect 19745 1456 19797 1508
rect 23721 1456 23773 1508
rect 17907 1332 17959 1384
rect 19895 1332 19947 1384
rect 21733 1332 21785 1384
rect 21883 1332 21935 1384
rect 23871 1332 23923 1384
rect 25709 1332 25761 1384
<< metal2 >>
rect 0 1880 27772 1886
rect 0 1828 17757 1880
rect 17809 1828 27772 1880
rect 0 1822 27772 1828
rect 0 1756 27772 1762
rect 0 1704 15769 1756
rect 15821 1704 27772 1756
rect 0 1698 27772 1704
rect 0 1632 27772 1638
rect 0 1580 11793 1632
rect 11845 1580 27772 1632
rect 0 1574 27772 1580
rect 0 1508 27772 1514
rect 0 1456 5829 1508
rect 5881 1456 9805 1508
rect 9857 1456 19745 1508
rect 19797 1456 23721 1508
rect 23773 1456 27772 1508
rect 0 1450 27772 1456
rect 0 1384 27772 1390
rect 0 1332 2003 1384
rect 2055 1332 3841 1384
rect 3893 1332 3991 1384
rect 4043 1332 5979 1384
rect 6031 1332 7817 1384
rect 7869 1332 7967 1384
rect 8019 1332 9955 1384
rect 10007 1332 11943 1384
rect 11995 1332 13781 1384
rect 13833 1332 13931 1384
rect 13983 1332 15919 1384
rect 15971 1332 17907 1384
rect 17959 1332 19895 1384
rect 19947 1332 21733 1384
rect 21785 1332 21883 1384
rect 21935 1332 23871 1384
rect 23923 1332 25709 1384
rect 25761 1332 27772 1384
rect 0 1326 27772 1332
use curmon_unb  XA1
timestamp 1700000000
transform 1 0 2106 0 1 282
box -118 -282 1810 984
use curmon_unb  XA2
timestamp 1700000000
transform 1 0 6082 0 1 282
box -118 -282 1810 984
use curmon_unb  XA3
timestamp 1700000000
transform 1 0 12046 0 1 282
box -118 -282 1810 984
use curmon_unb  XA4
timestamp 1700000000
transform 1 0 19998 0 1 282
box -118 -282 1810 984
use curmon_unb  XA5
timestamp 1700000000
transform 1 0 23974 0 1 282
box -118 -282 1810 984
use curmon_unb  XB1
timestamp 1700000000
transform 1 0 4094 0 1 282
box -118 -282 1810 984
use curmon_unb  XB2
timestamp 1700000000
transform 1 0 8070 0 1 282
box -118 -282 1810 984
use curmon_unb  XB3
timestamp 1700000000
transform 1 0 18010 0 1 282
box -118 -282 1810 984
use curmon_unb  XB4
timestamp 1700000000
transform 1 0 21986 0 1 282
box -118 -282 1810 984
use curmon_unb  XC1
timestamp 1700000000
transform 1 0 10058 0 1 282
box -118 -282 1810 984
use curmon_unb  XD1
timestamp 1700000000
transform 1 0 14034 0 1 282
box -118 -282 1810 984
use curmon_unb  XE1
timestamp 1700000000
transform 1 0 16022 0 1 282
box -118 -282 1810 984
use curmon_unb  XZ1
timestamp 1700000000
transform 1 0 118 0 1 282
box -118 -282 1810 984
use curmon_unb  XZ2
timestamp 1700000000
transform 1 0 25962 0 1 282
box -118 -282 1810 984
<< labels >>
rlabel metal2 0 1326 100 1390 0 IN
port 1 nsew signal input
rlabel metal2 0 1450 100 1514 0 OUT1
port 2 nsew signal output
rlabel metal2 0 1574 100 1638 0 OUT2
port 3 nsew signal output
rlabel metal2 0 1698 100 1762 0 OUT3
port 4 nsew signal output
rlabel metal2 0 1822 100 1886 0 OUT4
port 5 nsew signal output
rlabel metal1 0 10 100 56 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 27772 1886
string irc_cell mirror
<< end >>
