.subckt sentry_ready vdda vss vaon pd vbp vbn vrdy bgok ready hold vdda_low

* threshold inverters, each starved by two bias legs in series (i_u / 2)
* the long 0.5 um inputs run at about 0.3 V overdrive, where the mobility term of
* vgs rises with temperature about as fast as vth falls.
* 17 um puts the flag at 88 to 94 % of vbg with the 0.985 tap
xleg_rdy_top leg_rdy vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xleg_rdy thr_rdy vbp leg_rdy vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xin_rdy thr_rdy vrdy vss vss sg13_hv_nmos w=0.5u l=17u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* vdda_low, high while vdda is below its good threshold, also holds the bandgap amplifier's
* output device off, through the nand of its bias-present buffer
xleg_vdda_top leg_vdda vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xleg_vdda vdda_low vbp leg_vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xin_vdda vdda_low vdda_tap vss vss sg13_hv_nmos w=0.5u l=20u as=0.2p ad=0.2p ps=1.8u pd=1.8u

xleg_aon_top leg_aon vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xleg_aon thr_aon vbp leg_aon vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xin_aon thr_aon vaon vss vss sg13_hv_nmos w=0.5u l=14u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* vdda tap with hysteresis, 10 Mohm of rhigh
* tap ratio 0.413 rising and 0.433 falling. the hysteresis segment is shorted while
* vdda_low is high (vdda low).
.param width=0.5u ltotal=3700u krise=0.413 kfall=0.433
.param lhyst={(kfall-krise)*ltotal/(1-krise)} lbottom={kfall*ltotal-lhyst} ltop={ltotal-lbottom-lhyst}
xstring_switch string_top pd vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtop string_top vdda_tap vss rhigh w={width} l={ltop}
xbottom vdda_tap hyst vss rhigh w={width} l={lbottom}
xhyst hyst vss vss rhigh w={width} l={lhyst}
xhyst_switch hyst vdda_low vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* power-down holds, one a threshold output
* in power-down the legs and the vdda string are off, so nothing else drives these nodes (thr_aon
* only while vdd_aon is up), and with pd high from vdda's first volt vdda_low floated to about
* 1 v and the bandgap amplifier's inverter on it drew 7.9 ua at tt. held low, each reads as in
* the running monitor (threshold met), while ready stays low through pd itself. 0.5u/1u: off,
* each passes at most 63 pa (ff, 125 c, 3.6 v, with the runs' gmin), under 0.1 % of the leg's
* i_u / 2.
xpd_vdda vdda_low pd vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpd_rdy thr_rdy pd vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpd_aon thr_aon pd vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* and of the three thresholds and the bias
* two bias legs (2 i_u) are steered through three series switches into an rhigh
* pull-down, so good reads low whenever a threshold fails or the bias current is missing.
* 2 i_u into 8 Mohm lifts good to within 0.15 V of vdda at every corner, which keeps the
* next inverter out of crowbar current.
xleg_steer steer1 vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xleg_steer_second steer1 vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xswitch_rdy steer2 thr_rdy steer1 vdda sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xswitch_vdda steer3 vdda_low steer2 vdda sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xswitch_aon good thr_aon steer3 vdda sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpull good vss vss rhigh w={width} l=3000u

* fast pull-downs on good, one a threshold
* the rhigh pull-down alone needs 2.5 us, too slow to clear the timer on a short vdd_aon dip
xfast_rdy good thr_rdy vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xfast_vdda good vdda_low vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xfast_aon good thr_aon vss vss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output logic, low-threshold inverter on good
xpgood good_b good vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xngood good_b good vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xpbgok bgok_b bgok vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnbgok bgok_b bgok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* qual = nor(good_b, bgok_b, pd)
xpnor1 nor1 good_b vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xpnor2 nor2 bgok_b nor1 vdda sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xpnor3 qual pd nor2 vdda sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xnnor1 qual good_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnnor2 qual bgok_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnnor3 qual pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpqual qual_b qual vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnqual qual_b qual vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* settle delay of the reference, one bias leg into 1.2 pF
* the flag at 88 to 94 % of vbg rises while the loop still has its last 10 % to close, which
* takes up to 7 us at sf, 125 C. sdly charges while vrdy is above its threshold and bgok is
* high; about 0.28 uA into 1.2 pF reaches the inverter's threshold near 1.2 V in about 5 us (by
* hand), and the startup bench shows the release 5.7 to 15.7 us after vref is within 1 %.
* either flag empties the capacitor within 0.1 us and restarts the delay. the vdda and
* vdd_aon terms clear ready through qual at once and add no delay on their return, since a
* vdda dip that stops the reference also clears bgok.
xsdu sdly vbp vdda vdda sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsdd_rdy sdly thr_rdy vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsdd_bgok sdly bgok_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsdc sdly vss cap_cmim w=28e-6 l=28e-6
xpsdly sdly_b sdly vdda vdda sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnsdly sdly_b sdly vss vss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* ready = nor(qual_b, sdly_b)
xprdy1 rdy1 qual_b vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xprdy2 ready sdly_b rdy1 vdda sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xnrdy1 ready qual_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnrdy2 ready sdly_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* reset hold, open drain on rst_n
* below about 0.7 V of vdd_aon the level shifter cannot drive unready, while the timer's
* flops can already hold a released state. these pull-downs hold rst_n low meanwhile, and
* ready is low whenever they act, so the timer is cleared once vdd_aon can drive unready.
xpready_b ready_b ready vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnready_b ready_b ready vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xhold_ready hold ready_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xhold_aon hold thr_aon vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u

.ends sentry_ready
