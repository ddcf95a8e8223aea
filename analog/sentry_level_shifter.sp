.subckt sentry_level_shifter vdda vaon vss in out

* input nand in the vaon domain
* the vdda gate holds the first node at vaon while vdda is absent, so out reads high
* whatever in does then. with vdda up both pmos gates sit above vaon and draw no current.
xpin first in vaon vaon sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpsupply first vdda vaon vaon sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnin first in stack vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnsupply stack vdda vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* edge shaping
xpsecond second first vaon vaon sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnsecond second first vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output driver
xpout out second vaon vaon sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xnout out second vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends sentry_level_shifter
