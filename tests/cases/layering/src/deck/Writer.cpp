// Layering case: a deck file that includes a header of kit, a layer below it
#include "deck/Writer.h"
#include "kit/Reader.h"
