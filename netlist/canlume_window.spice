* Canlume window comparators

.subckt canlume_window vdd vss pd vctrl ib_cmp vmid hi lo

* invert power-down
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic only

* ladder, 96 kohm in eight 12 kohm parts
XMSW top pd vdd vdd sg13_lv_pmos w=4u l=0.13u $ switch, its on-resistance taken out of the top part
XRT top upper vss rppd w=1u l=136.3u $ three parts
XRU upper vmid vss rppd w=1u l=46u $ one part
XRL vmid lower vss rppd w=1u l=46u $ one part
XRB lower vss vss rppd w=1u l=138u $ three parts
XCWM vmid vss cparasitic c=10f

* local bias, gated
XMGP ib_cmp pdb nbias vss sg13_lv_nmos w=1u l=0.13u $ pass, carries no DC current
XMGN nbias pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ bias low in power-down
XMBN pbias nbias vss vss sg13_lv_nmos w=0.5u l=1u $ 2.5 uA, half of ib_cmp
XMBP pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u $ PMOS reference for the lo side
XMBU pbias pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ PMOS bias high in power-down

* hi: NMOS pair near 0.75 V
XMHT hitail nbias vss vss sg13_lv_nmos w=1u l=1u $ 5 uA tail
XMH1 hia vctrl hitail vss sg13_lv_nmos w=2u l=0.5u $ 1 um2 of gate on vctrl
XMH2 hib upper hitail vss sg13_lv_nmos w=2u l=0.5u $ matches XMH1
XMHD1 hia hia vdd vdd sg13_lv_pmos w=1u l=1u $ diode load
XMHD2 hib hib vdd vdd sg13_lv_pmos w=1u l=1u $ diode load
XMHX1 hia hib vdd vdd sg13_lv_pmos w=1.6u l=1u $ cross pair, sets the hysteresis
XMHX2 hib hia vdd vdd sg13_lv_pmos w=1.6u l=1u $ cross pair, sets the hysteresis
XMHS hiout hia vdd vdd sg13_lv_pmos w=2u l=1u $ twice a diode load against 2.5 uA
XMHK hiout nbias vss vss sg13_lv_nmos w=0.5u l=1u $ 2.5 uA sink
XMHU hia pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ second stage off in power-down
XMHZ hiout pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ hi low in power-down
XMHI1 hibar hiout vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMHI2 hibar hiout vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic only
XMHO1 hi hibar vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the logic input
XMHO2 hi hibar vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the logic input

* lo: PMOS pair near 0.45 V
XMLT lotail pbias vdd vdd sg13_lv_pmos w=4u l=1u $ 5 uA tail
XMB1 loa vctrl lotail lotail sg13_lv_pmos w=4u l=0.5u $ 2 um2 of gate on vctrl
XMB2 lob lower lotail lotail sg13_lv_pmos w=4u l=0.5u $ matches XMB1
XMLD1 loa loa vss vss sg13_lv_nmos w=0.5u l=1u $ diode load
XMLD2 lob lob vss vss sg13_lv_nmos w=0.5u l=1u $ diode load
XMLX1 loa lob vss vss sg13_lv_nmos w=0.67u l=1u $ cross pair, sets the hysteresis
XMLX2 lob loa vss vss sg13_lv_nmos w=0.67u l=1u $ cross pair, sets the hysteresis
XMLS loout loa vss vss sg13_lv_nmos w=1u l=1u $ twice a diode load against 2.5 uA
XMLK loout pbias vdd vdd sg13_lv_pmos w=2u l=1u $ 2.5 uA source
XMLZ loa pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ second stage off in power-down
XMLU loout pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ lo low in power-down
XMLO1 lo loout vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the logic input
XMLO2 lo loout vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the logic input

.ends canlume_window
