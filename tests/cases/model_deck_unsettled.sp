* model_deck_unsettled: a deck that refuses its window as settled.inc does

r1 a 0 1k
v1 a 0 dc 1
.control
op
echo "not settled: settle3 moved 2.5 mV over the span"
quit 1
.endc
.end
