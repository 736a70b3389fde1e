* navec top level

.subckt navec RFIN RFOUT EN VDRV VSS

* thin-oxide blocks run from VDRV directly until navec_rail provides VDRVI
Xenable EN ENI ENB VDRV VSS navec_enable
Xdecap VDRV VDRV VSS navec_decap
Xinput RFIN RFDRV ENI ENB VDRV VSS navec_input
Xdriver RFDRV DIN DRV_OK ENI ENB VDRV VSS navec_driver
Xcore DIN RFOUT VCAS VDRV VSS navec_core
Xbias VCAS DRV_OK ENI ENB VDRV VSS navec_bias

.ends navec
