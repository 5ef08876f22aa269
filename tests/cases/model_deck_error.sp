* model_deck_error: a deck that includes a file that is not there

.include no_such_cells.spice
r1 a 0 1k
v1 a 0 dc 1
.control
op
echo "case: done"
.endc
.end
