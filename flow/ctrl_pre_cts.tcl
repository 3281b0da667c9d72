# CKD drives the decision register, TEST and the state clock's delay cell
# straight from the port, because the dither pair's budget counts from the
# CKD pin. A tree on this net would also cut the kept delay cell's input.
# With the root skipped the tree builder finds no other clock net, so the
# clock network stays as the RTL builds it.
set_cts_config -skip_nets {CKD}
