.subckt amp inp inn outp outn senp senn vcm ibias vdd vss

* local bias
* l=1 on every nmos mirror keeps the tails, sinks and cmfb tails within a few percent at 0.2 v of vds
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ 20 ua diode, same density as every nmos mirror
xmbp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ 10 ua into the load replica
xmr1 repb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ fixed load replica, 1/8 of xm31
xmr2 vbp vbc repb vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=19.16 ps=38.32 $ cascode replica, holds the replica at node b's vsd
xmbc vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ 10 ua cascode bias

* wide-swing cascode bias
* xmbc2 runs in triode on purpose. Its vsd sets the load vsd near 0.3 v, and the vt of the short pmos cancels.
xmbc2 biasx vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ triode, sets load vsd
xmbc3 vbc vbc biasx vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=19.16 ps=38.32 $ cascode density, tracks xm71

* input pair and tail
xm0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.3 ps=190.4 $ 80 ua, vdsat near 0.06 v at ss
xm1 b1 inp tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127 $ gm1 0.8 ms, weak inversion for headroom
xm2 b2 inn tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127 $ matches xm1

* fixed loads
xm31 b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8 $ 80 ua, below the sink for start-up
xm32 b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8 $ matches xm31

* steered loads
xm41 b1 steer vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.25 nf=6 ad=6.67 as=8.893 pd=49.48 ps=65.97 $ 90 ua nominal, short l keeps the steer pole high
xm42 b2 steer vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.25 nf=6 ad=6.67 as=8.893 pd=49.48 ps=65.97 $ matches xm41

* cascodes
xm71 a1 vbc b1 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=253.9 ps=275.1 $ 130 ua, gm7 2.7 ms at tt
xm72 a2 vbc b2 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=253.9 ps=275.1 $ matches xm71

* node-a sinks
xm61 a1 ibias vss vss sky130_fd_pr__nfet_01v8 w=260 l=1 nf=26 ad=37.7 as=40.6 pd=275.1 ps=296.2 $ 130 ua, above the fixed load
xm62 a2 ibias vss vss sky130_fd_pr__nfet_01v8 w=260 l=1 nf=26 ad=37.7 as=40.6 pd=275.1 ps=296.2 $ matches xm61

* second stage
xm51 outp a1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ node a near 0.72 v, gm5 about 4 ms
xm52 outn a2 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ matches xm51
xm81 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=235 l=0.5 nf=24 ad=34.07 as=36.91 pd=248.9 ps=269.7 $ about 240 ua, 6x the peak load current
xm82 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=235 l=0.5 nf=24 ad=34.07 as=36.91 pd=248.9 ps=269.7 $ matches xm81

* compensation, bottom plate on the output
xcc1 b1 outp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pf into node b of the side that drives outp
xcc2 b2 outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ matches xcc1

* common-mode sense
xra senp sense vss sky130_fd_pr__res_high_po w=0.69 l=212 $ 100 kohm, light load on the output
xrb senn sense vss sky130_fd_pr__res_high_po w=0.69 l=212 $ matches xra
xcra sense senp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf bypass, no averager pole near the cm crossover
xcrb sense senn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcra

* cmfb amplifier
* the tail is split and degenerated so that the cm loop crosses near 50 mhz, below the dm loop
xm9 steer sense cmtail1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ wide for low vgs, tail headroom at ss
xm10 steerref vcm cmtail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ matches xm9, vcm drives a gate only
xrd cmtail1 cmtail2 vss sky130_fd_pr__res_high_po w=0.69 l=8.5 $ about 4.5 kohm, sets the cm loop gain
xm111 cmtail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ 20 ua half tail
xm112 cmtail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ 20 ua half tail
xm12 steerb steer vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ diode through xm12c, 1:4.6 to xm41
xm12c steer vbc steerb vdd sky130_fd_pr__pfet_01v8 w=37 l=0.15 nf=4 ad=5.365 as=8.047 pd=39.32 ps=58.98 $ cascode replica, xm12 sees node b's vsd
xm13 refb steerref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xm12, equal vds on the pair
xm13c steerref vbc refb vdd sky130_fd_pr__pfet_01v8 w=37 l=0.15 nf=4 ad=5.365 as=8.047 pd=39.32 ps=58.98 $ matches xm12c

* estimated wire loads
cwa1 a1 vss 20f
cwa2 a2 vss 20f
cwb1 b1 vss 20f
cwb2 b2 vss 20f
cwop outp vss 30f
cwon outn vss 30f
cwtail tail vss 15f
cwsense sense vss 10f
cwsteer steer vss 15f
cwref steerref vss 10f
cwct1 cmtail1 vss 5f
cwct2 cmtail2 vss 5f
cwib ibias vss 15f
cwbp vbp vss 15f
cwbc vbc vss 15f
.ends amp
