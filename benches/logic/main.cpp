// Clock for the test-logic runs
#include <memory>

#include "Vlogic_top.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vlogic_top>(context.get());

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
