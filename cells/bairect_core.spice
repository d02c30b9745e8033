.subckt bairect_core ACP ACN VOUT VDDA GND VCTL SKIP ACTIVE ICP ICN FB VREF PD1 PD2 PTAIL STROBEP STROBEN
* POWER STAGE
xswitchp ACP VOUT GATEP WELLP bairect_pswitch
xswitchn ACN VOUT GATEN WELLN bairect_pswitch
xclamp ACP ACN GND bairect_nswitch

* WELLS
* The selectors and the rail-side ties return each well's charge to VOUT, not
* VDDA. The well follows its pin up to the tank peak on every cycle, and that
* charge would otherwise run into VDDA and mask the quiescent current.
xbulkp ACP VOUT WELLP TIEP RAILTIEP bairect_bulk
xbulkn ACN VOUT WELLN TIEN RAILTIEN bairect_bulk

* COMPARATORS
* Only the passive gate tie sits on VOUT, so that the switch gate's charge goes
* to the rail. The comparator's own bias stays on VDDA.
xcomparatorp ACP ACN VOUT VDDA GND GATEP WELLP TIEP RAILTIEP VCTL SKIP ACTIVE ICP STROBEP bairect_comparator
xcomparatorn ACN ACP VOUT VDDA GND GATEN WELLN TIEN RAILTIEN VCTL SKIP ACTIVE ICN STROBEN bairect_comparator

* AMPLIFIER INPUT PAIR
xpair PD1 PD2 FB VREF PTAIL GND bairect_pair
.ends
