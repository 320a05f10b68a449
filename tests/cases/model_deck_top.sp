* a deck that includes a snippet
v1 a 0 dc 1
.control
.include model_deck_part.inc
.endc
.end
