* a deck that includes a snippet that is not there
.include model_deck_nothing.inc
.end
