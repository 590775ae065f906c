// Layering case: a deck header
#pragma once
