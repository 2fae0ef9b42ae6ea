// reals are passed as packed 64-bit words, element 0 lowest, because Icarus takes no unpacked array parameters
`define REAL_AT(table, index) $bitstoreal(table[64 * (index) +: 64])
