* Bench pixel

* While SH is closed the follower drives the column and the bank, about
* 7.25 pF, so it needs gm + gmb of at least 480 uS at ss_hot (15 ns). At 20 uA
* that is near the weak-inversion limit: 150 um of follower and a 60 um select
* switch give 517 uS at ss_hot, 626 uS at tt and 690 uS at ff_cold.
.subckt bench_pixel VDDA VSSA GATE SEL COL
xfollower VDDA GATE SRC VSSA sg13_hv_nmos w=150u l=0.45u ng=30 m=1
xselect SRC SEL COL VSSA sg13_hv_nmos w=60u l=0.45u ng=12 m=1
.ends
