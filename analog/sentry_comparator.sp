.subckt sentry_comparator vdda vss pd pdb vbp vbn vinp vinm out

* tail, four unit sources
xtail1 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail2 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail3 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail4 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* input pair, 96 um2 a side, about 0.65 mV of offset sigma
xinp first vinp tail tail sg13_hv_pmos w=24u l=4u as=9.6p ad=9.6p ps=48.8u pd=48.8u
xinm mirror vinm tail tail sg13_hv_pmos w=24u l=4u as=9.6p ad=9.6p ps=48.8u pd=48.8u

* first stage load, w=1u l=8u units so that narrow-width shifts cancel in the ratio
* three quarters of the first side is mirror and one quarter diode clamp
xdiode1 mirror mirror vss vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xdiode2 mirror mirror vss vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xdiode3 mirror mirror vss vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xdiode4 mirror mirror vss vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmirror1 first mirror vss vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmirror2 first mirror vss vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmirror3 first mirror vss vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xclamp1 first first foot1 vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* current limits under clamp1 and the second stage, twice their balance current
* both run at the same fraction of their limit, so their drops match at balance. they cap
* the second stage at 1 uA while the rail is low and the input pair is driven hard.
xlimit1 foot1 vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xlimit2a foot2 vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xlimit2b foot2 vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xlimit2c foot2 vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xlimit2d foot2 vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* clamped gain stages
* each diode clamp holds its node within tens of mV of the next stage threshold, so only
* the fourth node has to slew rail to rail. every stage runs at the density of the
* diode ahead of it to keep the systematic offset small.
xgain2a second first foot2 vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xgain2b second first foot2 vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xgain2c second first foot2 vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xgain2d second first foot2 vss sg13_hv_nmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsource2 second vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xclamp2 second second vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u

xgain3a third second vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xgain3b third second vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsink3 third vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xclamp3 third third vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* output stage
xgain4a fourth third vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xgain4b fourth third vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsource4a fourth vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsource4b fourth vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* bias sense
* the off-state leak and the cap to vdda hold nobias high until the unit sink pulls it
* low, so out stays low while the bias carries no current.
xsink nobias vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xleak nobias vdda vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xhold vdda nobias cap_cmim w=5u l=5u

* park fourth in pd or without bias
xparkpd fourth pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xparkbias fourth nobias vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* the other gain nodes and nobias held at their rails in power-down
* with the bias off, nobias rose only by xleak's leakage (2.4 v of 3.3 v 99 us after pd from
* vdda's first volt), first had no path at all, and the diodes only neared their rails as
* their subthreshold current died away (mirror 0.36 v and third 0.35 v above vss, second 0.37 v
* below vdda, at tt).
* nobias is held high, the state it has without bias current. 0.5u/1u: off, each passes at
* most 63 pa (ff, 125 c, 3.6 v, with the runs' gmin), under 0.1 % of a stage's current. the
* pmos holds take the bias block's pdb, as the strings' switches do.
xpdnobias nobias pdb vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpdfirst first pd vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpdmirror mirror pd vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpdsecond second pdb vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpdthird third pd vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* inverter
xinvp inverted fourth vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinvn inverted fourth vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output nor of inverted, nobias and pd
xnorp1 stack1 pd vdda vdda sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
xnorp2 stack2 nobias stack1 vdda sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
xnorp3 out inverted stack2 vdda sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
xnorn1 out pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnorn2 out nobias vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnorn3 out inverted vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends sentry_comparator
