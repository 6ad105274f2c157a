* violin-bridge top

.subckt violin_bridge ACP ACN VOUT VDDC RANGE VSS

* power path
xbridge ACP ACN VOUT VSS GP1F GP1S GP2F GP2S bridge

* active diode on ACP
xcmp1 ACP VOUT OUT1 RANGE NB VDDC VSS comparator
xdrv1 OUT1 WAKE RANGE ACN ACP GP1F GP1S VDDC VSS driver

* active diode on ACN
xcmp2 ACN VOUT OUT2 RANGE NB VDDC VSS comparator
xdrv2 OUT2 WAKE RANGE ACP ACN GP2F GP2S VDDC VSS driver

* bias and wake-up
xref RANGE NB WAKE VDDC VSS reference

* estimated wire loads between cells, 0.1 fF per um of route
cw_gp1f GP1F VSS 10f
cw_gp1s GP1S VSS 10f
cw_gp2f GP2F VSS 10f
cw_gp2s GP2S VSS 10f
cw_out1 OUT1 VSS 2f
cw_out2 OUT2 VSS 2f
cw_nb NB VSS 20f
cw_wake WAKE VSS 20f
cw_range RANGE VSS 30f
cw_acp ACP VSS 10f
cw_acn ACN VSS 10f

.ends violin_bridge
