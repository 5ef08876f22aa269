* model_deck_missing_vector: a deck that prints a vector it does not have

r1 a 0 1k
v1 a 0 dc 1
.control
op
print v(nowhere)
echo "case: done"
.endc
.end
