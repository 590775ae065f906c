// Layering case: a kit header that includes a header of deck, a layer above it
#pragma once
#include "deck/Writer.h"
