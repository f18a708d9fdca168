// -----------------------------------------------------------------------------
// model_main.cpp    Clock for the converter model
// -----------------------------------------------------------------------------

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>

#include "Vmodel_tb.h"
#include "verilated.h"

// 1.4 MHz, in the testbench's 1 ps precision
static const uint64_t HALF_PERIOD_PS = 357143;

// A draw takes about 1.3e7 half periods. The bench sets its own limit.
static const uint64_t DEFAULT_LIMIT = 20000000ULL;

int main(int argc, char** argv) {
  const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
  context->commandArgs(argc, argv);
  const std::unique_ptr<Vmodel_tb> top{new Vmodel_tb{context.get()}};

  uint64_t limit = DEFAULT_LIMIT;
  const std::string match = context->commandArgsPlusMatch("half_periods=");
  if (!match.empty()) limit = std::strtoull(match.c_str() + std::string("+half_periods=").size(), nullptr, 10);

  top->clk = 0;
  top->eval();
  uint64_t steps = 0;
  while (!context->gotFinish() && !context->gotError()) {
    if (++steps > limit) {
      std::fprintf(stderr, "model: no finish within %llu half periods\n",
                   static_cast<unsigned long long>(limit));
      return 2;
    }
    context->timeInc(HALF_PERIOD_PS);
    top->clk = !top->clk;
    top->eval();
  }
  top->final();
  return context->gotError() ? 1 : 0;
}
