* model_deck_good: a deck that prints its results

r1 a 0 1k
v1 a 0 dc 1
.control
op
let current = -i(v1)
print current
echo "case: done"
.endc
.end
