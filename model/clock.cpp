// Verilator clock of the model runs
// Every build takes the prefix Vtop, so this one main serves the model run, the logic bench and the decimator.
#include <memory>

#include "Vtop.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vtop>(context.get());

    // Start low, so that the first edge is a rising one
    top->clk = 0;
    top->eval();
    while (!context->gotFinish()) {
        top->clk = !top->clk;
        top->eval();
    }
    top->final();
    return 0;
}
