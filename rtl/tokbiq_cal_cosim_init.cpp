// tokbiq_cal_cosim_init: the co-simulated logic starts every flop in a random state from a fixed seed.
//
// Linked into build/cosim/tokbiq_cal.so by mk/cosim.mk, with the linker option
// --wrap=_ZN4VlngC1EP16VerilatedContextPKc: ngspice's shim (verilator_shim.cpp, Cosim_setup) then
// calls the function below where it builds the model, Vlng::Vlng(VerilatedContext*, const char*).
// The function sets the random-reset mode (2: random) and the seed on the context the shim made,
// and builds the model, whose constructor draws every variable's start value from them
// (Verilator --x-initial unique; each variable's value is a function of the seed and of constants
// that Verilator derives from its scope and name, so it does not move when others are added).
// Why not a static initialiser: from Verilator 5 the mode and the seed belong to each
// VerilatedContext (0 and 0 when it is made); a static initialiser can only set them on the
// default context, and the shim makes a new one in Cosim_setup, after the library is loaded.
// The shim passes no run-time arguments, so +verilator+rand+reset+2 cannot reach it either.
// TOKBIQ_COSIM_SEED is set by mk/cosim.mk (COSIM_SEED, fixed; the tests build a second seed).

#include "verilated.h"

#if !defined(VERILATOR_VERSION_INTEGER) || VERILATOR_VERSION_INTEGER < 5000000
#error "needs Verilator 5 (VerilatedContext::randReset and randSeed); checked on 5.046"
#endif
#ifndef TOKBIQ_COSIM_SEED
#error "TOKBIQ_COSIM_SEED is not set (mk/cosim.mk sets it)"
#endif

class Vlng;  // the model's class: vlnggen gives Verilator the prefix Vlng

// Vlng::Vlng(VerilatedContext*, const char*), the complete-object constructor, by its symbol
extern "C" void __real__ZN4VlngC1EP16VerilatedContextPKc(Vlng* self, VerilatedContext* contextp,
                                                          const char* name);

extern "C" void __wrap__ZN4VlngC1EP16VerilatedContextPKc(Vlng* self, VerilatedContext* contextp,
                                                          const char* name) {
    contextp->randReset(2);
    contextp->randSeed(TOKBIQ_COSIM_SEED);
    __real__ZN4VlngC1EP16VerilatedContextPKc(self, contextp, name);
}
