* ==============================================================================
* poise.spice
* POISE top level, scan core, buffer and bias
* ==============================================================================

.subckt poise VDD VSS VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT

* scan core, OTA output closing the loop on VLOG
Xcore VDD VSS VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ IAMP VLOG VLOG scan_core

* output buffer, sense tap closing the loop on VFB
Xbuffer VDD VSS VLOG VOUT VFB VFB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBUF ISHIFT out_buffer

* bias, keep-alive into position 16
Xbias VDD VSS IAMP IBUF ISHIFT ITRIM bias

.ends poise
