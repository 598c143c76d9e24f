* Plate capacitances of the array in use, for benches that weigh charge by them
* A second copy with every switch open. Each bottom plate steps by 1 V in turn, then the
* top plate itself, and the charge through vplate_ts gives C1, C2, C3 and the whole top plate.
xplates vdd 0 0 0 0 0 0 0 plate_ts plate_b1 plate_b2 plate_b3 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd sc_array
vplate_ts plate_ts 0 pwl(0 0 10n 0 11n 1)
vplate_b1 plate_b1 0 pwl(0 0 1n 0 2n 1)
vplate_b2 plate_b2 0 pwl(0 0 4n 0 5n 1)
vplate_b3 plate_b3 0 pwl(0 0 7n 0 8n 1)
