# Divider lint stopped on a comment

The first lint of rtl/divider.sv with `verilator --lint-only -Wall` stopped with
BADVLTPRAGMA on a line comment that began with the word Verilator. Verilator reads
every comment that starts with its own name, in any case, as a pragma. The comment
was reworded so that it begins with another word. Comments in the RTL must not
start with that word unless they are meant as pragmas.
