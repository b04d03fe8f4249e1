* tester with its relay written another way
.subckt hbm_tester PIN GND vzap=2000
Cesd charged GND 100p ic={vzap}
Srelay charged released control 0 relay_switch
Resd released coil 1.5k
Cs released coil 1p
Ls coil PIN 5u
Ct PIN GND 10p
.ends hbm_tester
