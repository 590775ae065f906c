// Layering case: a kit header that includes nothing of the project
#pragma once
