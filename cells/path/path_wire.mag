magic
tech sky130A
magscale 1 2
timestamp 1797389812
<< checkpaint >>
rect -81260 2298 -74920 4266
rect -81693 74 -74920 2298
rect -1260 2268 5240 3276
rect -1693 74 5240 2268
rect -81693 -288 5240 74
rect -81674 -1260 5240 -288
rect -81674 -2474 874 -1260
<< metal1 >>
rect -80433 1031 -80367 1038
rect -80433 979 -80426 1031
rect -80374 1019 -80367 1031
rect -80374 991 -79870 1019
rect -433 1001 -367 1008
rect -80374 979 -80367 991
rect -80433 972 -80367 979
rect -433 949 -426 1001
rect -374 989 -367 1001
rect -374 961 290 989
rect -374 949 -367 961
rect -433 942 -367 949
<< via1 >>
rect -80426 979 -80374 1031
rect -426 949 -374 1001
<< metal2 >>
rect -80433 1031 -80367 1038
rect -80433 979 -80426 1031
rect -80374 979 -80367 1031
rect -80433 972 -80367 979
rect -433 1001 -367 1008
rect -80414 -1186 -80386 972
rect -433 949 -426 1001
rect -374 949 -367 1001
rect -433 942 -367 949
rect -414 -1186 -386 942
rect -80414 -1214 -386 -1186
use ircap_io__rxhys_1  ircap_io__rxhys_1_0
timestamp 1797388640
transform 1 0 0 0 1 0
box 0 0 3980 2016
use ircap_io__tbuf_4  ircap_io__tbuf_4_0
timestamp 1797388640
transform 1 0 -80000 0 1 0
box 0 0 3820 3006
<< end >>
