.subckt sentry_bias vdda vss pd pdb vbp vbn bias_off

* pd inverter
xinvp pdb pd vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* beta multiplier, unit devices so that consumers copy vbp and vbn 1:1
xmp1 vbn vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp2 vbp vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn1 vbn vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn2a vbp vbn rs vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn2b vbp vbn rs vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn2c vbp vbn rs vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn2d vbp vbn rs vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xrs rs vss vss rppd w=0.5e-6 l=640e-6

* start-up
* bias_off stays high while the bias current is missing, so xsn pushes current into vbn and the
* bandgap amplifier reruns its power-up sequence.
* the pull-up is (vdda - vsg) over 7.4 Mohm of rhigh, which falls from hot to cold and with slow
* passives as the bias current does, so the four sinks outrun it 3.1 to 6.1 times over the
* corners and crossings. the pmos source sits one vsg above vss whatever vdda does, so a fast
* vdda step puts no channel charge on bias_off.
xsu1 su1 pd vdda vdda sg13_hv_pmos w=0.45u l=1u as=0.18p ad=0.18p ps=1.7u pd=1.7u
xsu_res su1 su2 vss rhigh w=0.5u l=2500u
xsu2 bias_off vss su2 vdda sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsd1 bias_off vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsd2 bias_off vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsd3 bias_off vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsd4 bias_off vbn vss vss sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsn vbp bias_off vbn vss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* power-down clamps
xpdp vbp pdb vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpdn vbn pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpds bias_off pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u

Cwire_vbp vbp vdda 0.3p
Cwire_vbn vbn vss 0.3p
.ends sentry_bias
