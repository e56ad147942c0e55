# Placement buffers every output port, and the buffer on ck_word makes the tree builder skip the
# word clock's net as already buffered. It is taken out, and the tree drives the port instead.
set word_port_driver [get_pins -of_objects [get_nets ck_word] -filter "direction == output"]
remove_buffers [get_cells -of_objects $word_port_driver]
