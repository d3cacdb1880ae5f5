* Bench pixel

* The follower is 30 um wide for gm + gmb of about 470 uS at 20 uA (395 uS
* at ss_hot), above the 350 uS that settles each level in 150 ns on 2 pF.
* The select switch is 20 um wide to keep its drop near 50 mV at the top of
* the column, where its gate sees only 3.3 V.
.subckt bench_pixel VDDA VSSA GATE SEL COL
xfollower VDDA GATE SRC VSSA sg13_hv_nmos w=30u l=0.45u ng=6 m=1
xselect SRC SEL COL VSSA sg13_hv_nmos w=20u l=0.45u ng=4 m=1
.ends
