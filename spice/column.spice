* korva-bank column: the periphery of one bitline pair (hand-written).
* Ports: PRE_N SAE WR_EN DIN DOUT BL BLB VA VDD VSS
*   precharge  BL, BLB to VA and equalised while PRE_N is low
*   senseamp   latch-type, BL and BLB on its input gates; DOUT held while SAE is low
*   wrdrv      while WR_EN is high, pulls BLB low for DIN = 1 (BL low for DIN = 0)
*              and holds the other side at VA
* The bitline wire belongs to the array (array16x16.spice carries its estimate);
* the three cells sit side by side at the array's foot, so the column adds no
* long net of its own.
.subckt column PRE_N SAE WR_EN DIN DOUT BL BLB VA VDD VSS
xpre PRE_N BL BLB VA VDD VSS precharge
xsa SAE BL BLB DOUT VDD VSS senseamp
xwd WR_EN DIN BL BLB VA VDD VSS wrdrv
.ends column
