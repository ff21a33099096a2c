# Designs mapped onto the written cells

Written by `numthreshwave map --kits sky130A,ihp-sg13g2 --library build/library --design tests/cases/adder4.v tests/cases/parity8.v --out build/mapping` at 4f17d7f, on the library files in build/library.

Each design is synthesised by Yosys (`synth`, then `abc -liberty` on the kit's library file). Its mapped netlist is proven equal to the design over the cells' Liberty functions after flattening (`equiv_make`, `equiv_simple`, `equiv_status -assert`), and OpenSTA times it with the same library, every input driven at 20 ps and no load on the output ports.

| kit | design | cells chosen | area (um^2) | $equiv cells proven | longest path | arrival (ps) | cells on the path |
|---|---|---|---|---|---|---|---|
| sky130A | adder4 | 12 nand2_1, 8 xor2_1 | 115.1 | 7 | a[0] fall to cout rise | 603.50 | xor2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 |
| sky130A | parity8 | 7 xor2_1 | 61.31 | 1 | data[6] fall to parity rise | 339.95 | xor2_1 xor2_1 xor2_1 |
| ihp-sg13g2 | adder4 | 12 nand2_1, 8 xor2_1 | 203.2 | 7 | a[0] fall to sum[3] fall | 544.22 | xor2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 xor2_1 |
| ihp-sg13g2 | parity8 | 7 xor2_1 | 101.6 | 1 | data[6] fall to parity fall | 311.16 | xor2_1 xor2_1 xor2_1 |
