// CPU time of the process, for the model's speed figure

#include <ctime>

extern "C" double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }
