* unit: gate driver and 2:1 cell

.subckt unit VIN VOUT VSS PH RUN
* driver on VIN, level-shifted G3 on VOUT..VIN
XDRV VIN VOUT VSS PH RUN G1 G2 G3 G4 gdrv
* four switches and the 32 pF flying cap, top plate CT, bottom plate CB
XCELL VIN VOUT VSS G1 G2 G3 G4 CT CB sc_cell
.ends unit
