* fuku mimarray capacitance bench: -unit_um 10 -count 4 -centroid, top plate to bottom plate
* 1 V ac on the top plate, the bottom plate held at 0 V through an ammeter: its current is
* j*2*pi*f*C from top to bottom alone (top and bottom to substrate do not pass through it).
* Prints c_ff = C in fF at 1 MHz. signoff supplies the models, temperature and the cell.

Xdut t b fuku_mimarray_u10_n4

Vtop t 0 dc 0 ac 1
Vbot b 0 dc 0

.control
ac lin 1 1e6 1e6
let c_ff = imag(i(Vbot)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
