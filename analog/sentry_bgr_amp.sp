.subckt sentry_bgr_amp vdda vss pd vbp vbn bias_off vdda_low vinm vinp vbg bgok

* tail, six unit legs
* six legs keep the unity-gain frequency with the 3.4 pF miller capacitor
xtail1 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail2 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail3 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail4 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail5 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtail6 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* input pair, 8 x 12u/5u a side for 0.3 mV sigma
* the bodies sit on the tail in a well of their own. in weak inversion each side has about
* 0.3 pF from gate to body, and a body on vdda put every fast vdda edge onto vx and vy.
xm1_0 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm1_1 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm1_2 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm1_3 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm1_4 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm1_5 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm1_6 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm1_7 d1 vinp tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_0 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_1 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_2 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_3 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_4 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_5 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_6 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2_7 d2 vinm tail tail sg13_hv_pmos w=12u l=5u as=4.8p ad=4.8p ps=24.8u pd=24.8u

* long-channel mirrors
* 12u wide, so d1 and d2 stay about 0.1 V below the tail at 125 C, where the pair's
* threshold is lowest and its body no longer lifts the tail
xm3 d1 d1 vss vss sg13_hv_nmos w=12u l=60u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm8 c7 d1 vss vss sg13_hv_nmos w=12u l=60u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm4 d2 d2 vss vss sg13_hv_nmos w=12u l=60u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm6 c1 d2 vss vss sg13_hv_nmos w=12u l=60u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm7 d7 d7 vdda vdda sg13_hv_pmos w=6u l=30u as=2.4p ad=2.4p ps=12.8u pd=12.8u
xm5 n1 d7 vdda vdda sg13_hv_pmos w=6u l=30u as=2.4p ad=2.4p ps=12.8u pd=12.8u

* nmos cascodes, both sides alike so that m6 and m8 see the same drain voltage
xcas7 d7 vcas_filtered c7 vss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
xcas1 n1 vcas_filtered c1 vss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* cascode bias, a unit leg into a replica of the cascode over a diode
* the lower diode sets c1 at 0.72 V (ff, 125 C) to 0.82 V (ss, -40 C), above the 0.6 V that
* m6 and m8 need when hot, and n1 keeps headroom down to a vdda of about 1.9 V
xcbleg vcas vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xcbtop vcas vcas cbm vss sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xcbbot cbm cbm vss vss sg13_hv_nmos w=1u l=6u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* cascode gate filter, 5 Mohm and 1 pF
* the leg current jumps by several per cent on a fast vdda edge, and c1 moved with vcas
xcas_filter vcas vcas_filtered vss rhigh w=0.5u l=1700u
xcas_hold vcas_filtered vss cap_cmim w=26e-6 l=26e-6

* output stage
xmo vbg n1 vdda vdda sg13_hv_pmos w=20u l=1u as=8.0p ad=8.0p ps=40.8u pd=40.8u

* miller capacitor into the cascode source, 3.4 pF
* n1 follows vdda to hold the output current, so a capacitor on n1 would load the first
* stage with every vdda slew. c1 is held by the cascode.
xcc vbg c1 cap_cmim w=48e-6 l=48e-6

* balance capacitor on the other cascode source, equal to the miller capacitor
* c1 and c7 move together when the bias current moves, and equal loads let the mirror
* cancel the two currents at n1
xbalance c7 vss cap_cmim w=48e-6 l=48e-6

* core-current sense, 1/10 copy of the output device
* the copy is fed through a bias leg, so sns has no pull-up without bias current
xsb1 sb vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsb2 sb vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xms sns n1 sb vdda sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* half-unit sink, release at 1.25 uA of output current by ratio (2 to 3 uA measured)
* the release has no hysteresis, and the flag toggles a few times at a hand-off below
* 2.2 V, where the vdda-good term holds the reset
xsk1 sns vbn sk vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsk2 sk vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* release flags
xinv1p st sns vdda vdda sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv1n st sns vss vss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv2p run st vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv2n run st vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* start-up
* the pull-down current flows through a half-size replica of the output device, so the
* output sources about twice that current and n1 stays near its working level
* six unit legs give about 60 % of the final output current at every corner
xrep rp n1 vdda vdda sg13_hv_pmos w=10u l=1u as=4.0p ad=4.0p ps=20.8u pd=20.8u
xrsw n1 run rp vdda sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsti n1 st si vss sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsi1 si vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsi2 si vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsi3 si vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsi4 si vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsi5 si vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsi6 si vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* bgok delay
* bgok follows the release by 5 to 8 us, the time vbg takes from the release level to 1 %
xdlu dly vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xdld dly st vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xdlc dly vss cap_cmim w=28e-6 l=28e-6
xinv3p dlyb dly vdda vdda sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv3n dlyb dly vss vss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv4p bgok dlyb vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv4n bgok dlyb vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* bias present
* bpok charges slowly and keeps the output off for 2 to 5 us after the bias starts. it is
* emptied by pd and whenever the bias current is missing (bias_off), and follows vdda down
* through xbpu, so a vdda dip that stops the bias reruns the clamp, start-up and bgok delay
* on the return.
xbpu bpok vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xbpd bpok pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xbpd_bias bpok bias_off vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xbpc bpok vss cap_cmim w=15e-6 l=15e-6

* bpok buffer on vdda, threshold below half supply, and vdda low
* a fast vdda rise leaves bpok behind, and read straight by the clamp it turned the output
* device off. through the buffer it still reads as bias present.
* the first stage is a nand with vdda_low_b, so while vdda is below the ready detector's
* vdda-good threshold the clamp holds the output device off and vbg falls. without it the bias
* kept running at 1.5 V with bpok charged, n1 sat 0.75 V below vdda through the dip, and a
* 0.1 us return to 3.3 V put 2.5 V on the output device's gate and vbg at up to 3.5 V.
xvlowp vdda_low_b vdda_low vdda vdda sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xvlown vdda_low_b vdda_low vss vss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xbuf1p bpok_b bpok vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xbuf1q bpok_b vdda_low_b vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xbuf1n bpok_b bpok buf1s vss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xbuf1m buf1s vdda_low_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xbuf2p bpok_buffered bpok_b vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xbuf2n bpok_buffered bpok_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* power-down
* the output device is held off until the bias has charged bpok, also in power-down
xpdo n1 bpok_buffered vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpdg vbg pd vss vss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xpds sns pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends sentry_bgr_amp
