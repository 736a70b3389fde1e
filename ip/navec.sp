* navec top level

.subckt navec RFIN RFOUT EN VDRV VSS

* enables at both levels, the local rail and its decoupling
Xenable EN ENI ENB ENIV ENBV VDRV VDRVI VSS navec_enable
Xrail VDRV VDRVI VSS navec_rail
Xdecap VDRV VDRVI VSS navec_decap

* thin-oxide blocks on VDRVI, with the VDRVI-level enables
Xinput RFIN RFDRV ENIV ENBV VDRVI VSS navec_input
Xdriver RFDRV DIN DRV_OK ENIV ENBV VDRVI VSS navec_driver
Xcore DIN RFOUT VCAS VDRVI VSS navec_core

* cascode bias on the raw rail
Xbias VCAS DRV_OK ENI ENB VDRV VSS navec_bias

.ends navec
