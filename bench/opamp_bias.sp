Canlume op-amp cascode bias
.include $ROOT/netlist/canlume_opamp.spice

* ib diodes
* The second diode carries the servo amplifier's eighth of ib_amp, as XMNQ does in the pump.
vref vddref 0 {vdd}
iref vddref ib 10u
XMREF ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1
iservo vddref ibs 1.25u
XMSERVO ibs ibs 0 0 sg13_lv_nmos w=2u l=1u ng=1

* followers at the ends and middle of the common-mode range
vsup vdd 0 {vdd}
vlow inlow 0 0.4
xlow vdd 0 inlow outlow outlow ib canlume_opamp
vmid inmid 0 0.6
xmid vdd 0 inmid outmid outmid ib canlume_opamp
vhigh inhigh 0 0.8
xhigh vdd 0 inhigh outhigh outhigh ib canlume_opamp
xservo vdd 0 inmid outservo outservo ibs canlume_opamp

* same followers with an exact quarter of XMB1 as the vcp feed
* XMB3 keeps its gate load on ib, with its drain parked on its source.
xideal vdd 0 inmid outideal outideal ib canlume_opamp_idealfeed
xidealservo vdd 0 inmid outidealservo outidealservo ibs canlume_opamp_idealfeed

.subckt canlume_opamp_idealfeed vdd vss inp inn out ib
XMB1 vbpmeter ib vss vss sg13_lv_nmos w=2u l=1u ng=1
vmeter vbp vbpmeter 0
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3
XMB3 vss ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1
ffeed vcp vss vmeter 0.25
XMB4 vcp vcp biasp vdd sg13_lv_pmos w=20u l=1u ng=4
XMB7 biasp vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMB5 vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMB6 vcn vcn biasn vss sg13_lv_nmos w=2u l=1u ng=1
XMB8 biasn vcn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMN0 tailn ib vss vss sg13_lv_nmos w=12u l=1u ng=6
XMN1 foldp1 inp tailn vss sg13_lv_nmos w=100u l=1u ng=20
XMN2 foldp2 inn tailn vss sg13_lv_nmos w=100u l=1u ng=20
XMP0 tailp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3
XMP1 foldn1 inp tailp vdd sg13_lv_pmos w=40u l=1u ng=8
XMP2 foldn2 inn tailp vdd sg13_lv_pmos w=40u l=1u ng=8
XMP3 foldp1 vbp vdd vdd sg13_lv_pmos w=42u l=2u ng=7
XMP4 foldp2 vbp vdd vdd sg13_lv_pmos w=42u l=2u ng=7
XMP5 mirror vcp foldp1 vdd sg13_lv_pmos w=40u l=1u ng=8
XMP6 out vcp foldp2 vdd sg13_lv_pmos w=40u l=1u ng=8
XMN3 mirror vcn foldn1 vss sg13_lv_nmos w=8u l=1u ng=2
XMN4 out vcn foldn2 vss sg13_lv_nmos w=8u l=1u ng=2
XMN5 foldn1 mirror vss vss sg13_lv_nmos w=8u l=2u ng=2
XMN6 foldn2 mirror vss vss sg13_lv_nmos w=8u l=2u ng=2
.ends canlume_opamp_idealfeed

.control
op
echo "opamp_bias: operating point"

* read the low follower
let low_feed_ua = @n.xlow.xmb3.nsg13_lv_nmos[ids]*1e6
let low_reference_ua = @n.xlow.xmb1.nsg13_lv_nmos[ids]*1e6
let low_feed_share = 4*low_feed_ua/low_reference_ua
let low_vcn_feed_ua = -@n.xlow.xmb5.nsg13_lv_pmos[ids]*1e6
let low_pcascode_ua = -@n.xlow.xmp6.nsg13_lv_pmos[ids]*1e6
let low_ncascode_ua = @n.xlow.xmn4.nsg13_lv_nmos[ids]*1e6
let low_source_vds = v(vdd)-v(xlow.foldp2)
let low_source_margin = low_source_vds-abs(@n.xlow.xmp4.nsg13_lv_pmos[vdss])
let low_sink_vds = v(xlow.foldn2)
let low_sink_margin = low_sink_vds-@n.xlow.xmn6.nsg13_lv_nmos[vdss]
let low_pcascode_margin = v(xlow.foldp2)-v(outlow)-abs(@n.xlow.xmp6.nsg13_lv_pmos[vdss])
let low_ncascode_margin = v(outlow)-v(xlow.foldn2)-@n.xlow.xmn4.nsg13_lv_nmos[vdss]
print low_feed_ua low_reference_ua low_feed_share low_vcn_feed_ua low_pcascode_ua low_ncascode_ua
print low_source_vds low_source_margin low_sink_vds low_sink_margin low_pcascode_margin low_ncascode_margin

* read the mid follower
let mid_feed_ua = @n.xmid.xmb3.nsg13_lv_nmos[ids]*1e6
let mid_reference_ua = @n.xmid.xmb1.nsg13_lv_nmos[ids]*1e6
let mid_feed_share = 4*mid_feed_ua/mid_reference_ua
let mid_vcn_feed_ua = -@n.xmid.xmb5.nsg13_lv_pmos[ids]*1e6
let mid_pcascode_ua = -@n.xmid.xmp6.nsg13_lv_pmos[ids]*1e6
let mid_ncascode_ua = @n.xmid.xmn4.nsg13_lv_nmos[ids]*1e6
let mid_source_vds = v(vdd)-v(xmid.foldp2)
let mid_source_margin = mid_source_vds-abs(@n.xmid.xmp4.nsg13_lv_pmos[vdss])
let mid_sink_vds = v(xmid.foldn2)
let mid_sink_margin = mid_sink_vds-@n.xmid.xmn6.nsg13_lv_nmos[vdss]
let mid_pcascode_margin = v(xmid.foldp2)-v(outmid)-abs(@n.xmid.xmp6.nsg13_lv_pmos[vdss])
let mid_ncascode_margin = v(outmid)-v(xmid.foldn2)-@n.xmid.xmn4.nsg13_lv_nmos[vdss]
print mid_feed_ua mid_reference_ua mid_feed_share mid_vcn_feed_ua mid_pcascode_ua mid_ncascode_ua
print mid_source_vds mid_source_margin mid_sink_vds mid_sink_margin mid_pcascode_margin mid_ncascode_margin

* read the high follower
let high_feed_ua = @n.xhigh.xmb3.nsg13_lv_nmos[ids]*1e6
let high_reference_ua = @n.xhigh.xmb1.nsg13_lv_nmos[ids]*1e6
let high_feed_share = 4*high_feed_ua/high_reference_ua
let high_vcn_feed_ua = -@n.xhigh.xmb5.nsg13_lv_pmos[ids]*1e6
let high_pcascode_ua = -@n.xhigh.xmp6.nsg13_lv_pmos[ids]*1e6
let high_ncascode_ua = @n.xhigh.xmn4.nsg13_lv_nmos[ids]*1e6
let high_source_vds = v(vdd)-v(xhigh.foldp2)
let high_source_margin = high_source_vds-abs(@n.xhigh.xmp4.nsg13_lv_pmos[vdss])
let high_sink_vds = v(xhigh.foldn2)
let high_sink_margin = high_sink_vds-@n.xhigh.xmn6.nsg13_lv_nmos[vdss]
let high_pcascode_margin = v(xhigh.foldp2)-v(outhigh)-abs(@n.xhigh.xmp6.nsg13_lv_pmos[vdss])
let high_ncascode_margin = v(outhigh)-v(xhigh.foldn2)-@n.xhigh.xmn4.nsg13_lv_nmos[vdss]
print high_feed_ua high_reference_ua high_feed_share high_vcn_feed_ua high_pcascode_ua high_ncascode_ua
print high_source_vds high_source_margin high_sink_vds high_sink_margin high_pcascode_margin high_ncascode_margin

* read the servo follower
let servo_feed_ua = @n.xservo.xmb3.nsg13_lv_nmos[ids]*1e6
let servo_reference_ua = @n.xservo.xmb1.nsg13_lv_nmos[ids]*1e6
let servo_feed_share = 4*servo_feed_ua/servo_reference_ua
let servo_vcn_feed_ua = -@n.xservo.xmb5.nsg13_lv_pmos[ids]*1e6
let servo_pcascode_ua = -@n.xservo.xmp6.nsg13_lv_pmos[ids]*1e6
let servo_ncascode_ua = @n.xservo.xmn4.nsg13_lv_nmos[ids]*1e6
let servo_source_vds = v(vdd)-v(xservo.foldp2)
let servo_source_margin = servo_source_vds-abs(@n.xservo.xmp4.nsg13_lv_pmos[vdss])
let servo_sink_vds = v(xservo.foldn2)
let servo_sink_margin = servo_sink_vds-@n.xservo.xmn6.nsg13_lv_nmos[vdss]
let servo_pcascode_margin = v(xservo.foldp2)-v(outservo)-abs(@n.xservo.xmp6.nsg13_lv_pmos[vdss])
let servo_ncascode_margin = v(outservo)-v(xservo.foldn2)-@n.xservo.xmn4.nsg13_lv_nmos[vdss]
print servo_feed_ua servo_reference_ua servo_feed_share servo_vcn_feed_ua servo_pcascode_ua servo_ncascode_ua
print servo_source_vds servo_source_margin servo_sink_vds servo_sink_margin servo_pcascode_margin servo_ncascode_margin

* read the ideal follower
let ideal_reference_ua = @n.xideal.xmb1.nsg13_lv_nmos[ids]*1e6
let ideal_feed_ua = ideal_reference_ua/4
let ideal_feed_share = 4*ideal_feed_ua/ideal_reference_ua
let ideal_vcn_feed_ua = -@n.xideal.xmb5.nsg13_lv_pmos[ids]*1e6
let ideal_pcascode_ua = -@n.xideal.xmp6.nsg13_lv_pmos[ids]*1e6
let ideal_ncascode_ua = @n.xideal.xmn4.nsg13_lv_nmos[ids]*1e6
let ideal_source_vds = v(vdd)-v(xideal.foldp2)
let ideal_source_margin = ideal_source_vds-abs(@n.xideal.xmp4.nsg13_lv_pmos[vdss])
let ideal_sink_vds = v(xideal.foldn2)
let ideal_sink_margin = ideal_sink_vds-@n.xideal.xmn6.nsg13_lv_nmos[vdss]
let ideal_pcascode_margin = v(xideal.foldp2)-v(outideal)-abs(@n.xideal.xmp6.nsg13_lv_pmos[vdss])
let ideal_ncascode_margin = v(outideal)-v(xideal.foldn2)-@n.xideal.xmn4.nsg13_lv_nmos[vdss]
print ideal_feed_ua ideal_reference_ua ideal_feed_share ideal_vcn_feed_ua ideal_pcascode_ua ideal_ncascode_ua
print ideal_source_vds ideal_source_margin ideal_sink_vds ideal_sink_margin ideal_pcascode_margin ideal_ncascode_margin

* read the idealservo follower
let idealservo_reference_ua = @n.xidealservo.xmb1.nsg13_lv_nmos[ids]*1e6
let idealservo_feed_ua = idealservo_reference_ua/4
let idealservo_feed_share = 4*idealservo_feed_ua/idealservo_reference_ua
let idealservo_vcn_feed_ua = -@n.xidealservo.xmb5.nsg13_lv_pmos[ids]*1e6
let idealservo_pcascode_ua = -@n.xidealservo.xmp6.nsg13_lv_pmos[ids]*1e6
let idealservo_ncascode_ua = @n.xidealservo.xmn4.nsg13_lv_nmos[ids]*1e6
let idealservo_source_vds = v(vdd)-v(xidealservo.foldp2)
let idealservo_source_margin = idealservo_source_vds-abs(@n.xidealservo.xmp4.nsg13_lv_pmos[vdss])
let idealservo_sink_vds = v(xidealservo.foldn2)
let idealservo_sink_margin = idealservo_sink_vds-@n.xidealservo.xmn6.nsg13_lv_nmos[vdss]
let idealservo_pcascode_margin = v(xidealservo.foldp2)-v(outidealservo)-abs(@n.xidealservo.xmp6.nsg13_lv_pmos[vdss])
let idealservo_ncascode_margin = v(outidealservo)-v(xidealservo.foldn2)-@n.xidealservo.xmn4.nsg13_lv_nmos[vdss]
print idealservo_feed_ua idealservo_reference_ua idealservo_feed_share idealservo_vcn_feed_ua idealservo_pcascode_ua idealservo_ncascode_ua
print idealservo_source_vds idealservo_source_margin idealservo_sink_vds idealservo_sink_margin idealservo_pcascode_margin idealservo_ncascode_margin
.endc
.end
