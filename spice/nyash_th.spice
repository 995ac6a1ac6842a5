* ----------------------------------------------------------------------------
* nyash_th.spice : Nyash track-and-hold macro, top level
* ----------------------------------------------------------------------------

.subckt nyash_th VDD VSS VIN VREF TRIM_LO TRIM_HI IBIAS CLK
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT HOLD PD

* sampling front end and input pairs
xcore   VDD VSS VIN VREF VTRIM VOUT TRK TRK_B PB DA DB          nyash_core

* mirror, bleeders, second stage, compensation
xamp    VDD VSS DA DB PL NB VOUT PD                             nyash_amp

* bias
xbias   VDD VSS IBIAS PB PL NB VREF PD                          nyash_bias

* switch driver
xdriver VDD VSS CLK TRK TRK_B HOLD PD                           nyash_driver

* offset trim
xtrim   VDD VSS TRIM_LO TRIM_HI TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTRIM
+       nyash_trimdac

.ends nyash_th
