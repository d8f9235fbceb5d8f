* The bench's reference current into the slice's iref pin (both rx_amp bias generators' diodes): its one place.
* Read by the block decks (.include, {iref_bench}) and by halswing/deck.py (IREF).
.param iref_bench=10u
