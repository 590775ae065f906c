// Layering case: a deck file that includes a header of a folder that the order does not list
#include "gadget/Widget.h"
