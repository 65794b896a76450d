* unit: one dogtrot unit converter, the core that is drawn: the gate driver
* and the 2:1 cell. A deck includes spice/gdrv.sp and spice/sc_cell.sp
* before this file.
*   PH = 1: phase A (flying cap in series between VIN and VOUT)
*   PH = 0 or RUN = 0: phase B (flying cap across VOUT)

.subckt unit VIN VOUT VSS PH RUN
* driver on VIN, level-shifted G3 on VOUT..VIN
XDRV VIN VOUT VSS PH RUN G1 G2 G3 G4 gdrv
* four switches and the 28 pF flying cap
XCELL VIN VOUT VSS G1 G2 G3 G4 sc_cell
.ends unit
