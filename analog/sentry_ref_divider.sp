.subckt sentry_ref_divider vbg vss pdb vref vrdy

* tap ratios, set for vbg_nom = 1.090 V
* retune vbg_nom once the bandgap is final. rdy_ratio keeps the ready threshold at
* the same fraction of vbg, and must stay below 1.
.param vbg_nom=1.090 vref_nom=0.600 rdy_ratio={1.0838/vbg_nom}

* rhigh string, 1.1 um wide and 820 um long in all (about 1.1 Mohm, 1 uA at 1.09 V)
.param width=1.1u ltotal=820u
.param lbottom={ltotal*vref_nom/vbg_nom} ltop={ltotal*(1-rdy_ratio)} lmiddle={ltotal-lbottom-ltop}
xtop vbg vrdy vss rhigh w={width} l={ltop}
xmiddle vrdy vref vss rhigh w={width} l={lmiddle}
xbottom vref foot vss rhigh w={width} l={lbottom}

* power-down switch, about 120 ohm at 2.7 V and 125 C (0.01 % of the string)
xswitch foot pdb vss vss sg13_hv_nmos w=20u l=0.45u as=8p ad=8p ps=40.8u pd=40.8u

cwire_vref vref vss 0.3p

.ends sentry_ref_divider
