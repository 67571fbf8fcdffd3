* ---------------------------------------------------------------------------
* kasgyr_core.spice    input pair, gyrator and coupling capacitor
* ---------------------------------------------------------------------------
* The gyrator's output xg and the pair's gate x are separate ports, joined at
* the level above, so that the loop probe of the gyrator bench can sit on
* the one wire of the servo loop.
.subckt kasgyr_core vdd vss hp hn o1a o1b pbias hold fast xg x
XPAIR vdd vss x hn o1a o1b pbias                kasgyr_inpair
XGYR  vdd vss o1a o1b xg x hn pbias hold fast   kasgyr_gyrator

* Coupling capacitor
* 30 pF, a quarter of what two plain coupling caps would need
XCC   x   hp  sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=24 mult=24
.ends kasgyr_core
