.subckt sentry_rail_divider vdda vss vrail pdb range_l rail_ok vsense

* string, rhigh w=1.1u, 1.2 Mohm and about 1000 um2
* lengths include about 150 ohm of contact heads a segment, and the bottom segment
* gives up another 150 ohm to the pd switch.
xtop vrail fall_l vss rhigh w=1.1u l=233.22u
xspan_l fall_l rise_l vss rhigh w=1.1u l=15.95u
xmiddle rise_l fall_h vss rhigh w=1.1u l=150.49u
xspan_h fall_h rise_h vss rhigh w=1.1u l=11.2u
xbottom rise_h foot vss rhigh w=1.1u l=488.46u

* pd switch, 140 ohm at 3.3 v and 230 ohm at 2.7 v and 125 c (0.02 % of the string)
xpd foot pdb vss vss sg13_hv_nmos w=10u l=0.45u as=4p ad=4p ps=20.8u pd=20.8u

* tap switches, no dc current
xsw_fall_h fall_h select_fall_h vsense vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsw_rise_h rise_h select_rise_h vsense vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsw_fall_l fall_l select_fall_l vsense vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsw_rise_l rise_l select_rise_l vsense vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* decode inverters
xinv_range_p range_h range_l vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv_range_n range_h range_l vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xinv_ok_p rail_low rail_ok vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xinv_ok_n rail_low rail_ok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* select fall_h, range h and rail good
xnor_fh_p1 stack_fh range_l vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_fh_p2 select_fall_h rail_low stack_fh vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_fh_n1 select_fall_h range_l vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnor_fh_n2 select_fall_h rail_low vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* select rise_h, range h and rail low
xnor_rh_p1 stack_rh range_l vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_rh_p2 select_rise_h rail_ok stack_rh vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_rh_n1 select_rise_h range_l vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnor_rh_n2 select_rise_h rail_ok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* select fall_l, range l and rail good
xnor_fl_p1 stack_fl range_h vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_fl_p2 select_fall_l rail_low stack_fl vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_fl_n1 select_fall_l range_h vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnor_fl_n2 select_fall_l rail_low vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* select rise_l, range l and rail low
xnor_rl_p1 stack_rl range_h vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_rl_p2 select_rise_l rail_ok stack_rl vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnor_rl_n1 select_rise_l range_h vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnor_rl_n2 select_rise_l rail_ok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* short vsense route, the comparator is placed beside the divider
Cwire_vsense vsense vss 0.1p

.ends sentry_rail_divider
