* model_deck_silent: a deck that ends without its results

r1 a 0 1k
v1 a 0 dc 1
.control
op
print v(a)
.endc
.end
