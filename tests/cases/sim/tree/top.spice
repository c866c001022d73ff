* input stage of the rc decks
.include parts/step.spice
