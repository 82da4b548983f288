* crossed_deck_unknown: an instance of a cell nobody defines
xu a b vdd vss nosuchcell
.end
