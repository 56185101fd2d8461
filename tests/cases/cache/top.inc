* included beside the deck
.param w=1u
