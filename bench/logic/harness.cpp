#include "Vilcm_ctrl.h"
#include "verilated.h"

#include <cstdint>

namespace {

enum Input { CLK_REF, DIV, RST_N, EARLY, LATE, REG_WE, REG_ADDR, REG_WDATA };

uint32_t pack(const Vilcm_ctrl* top) {
  uint32_t band = top->band1 | top->band2 << 1 | top->band3 << 2 | top->band4 << 3 | top->band5 << 4 |
                  top->band6 << 5 | top->band7 << 6;
  uint32_t code = top->d0 | top->d1 << 1 | top->d2 << 2 | top->d3 << 3 | top->d4 << 4 | top->d5 << 5;
  return uint32_t(top->reg_rdata) | band << 8 | uint32_t(top->range0 | top->range1 << 1) << 15 | code << 17 |
         uint32_t(top->inj_en) << 23 | uint32_t(top->r0 | top->r1 << 1) << 24 | uint32_t(top->div_rst_n) << 26 |
         uint32_t(top->lock) << 27 | uint32_t(top->lol) << 28 | uint32_t(top->cal_fail) << 29;
}

}  // namespace

extern "C" {

void* logic_new() {
  auto* context = new VerilatedContext;
  auto* top = new Vilcm_ctrl{context};
  top->clk_ref = 0;
  top->div = 0;
  top->rst_n = 0;
  top->eval();
  return top;
}

void logic_free(void* handle) {
  auto* top = static_cast<Vilcm_ctrl*>(handle);
  auto* context = top->contextp();
  top->final();
  delete top;
  delete context;
}

void logic_set(void* handle, int input, int value) {
  auto* top = static_cast<Vilcm_ctrl*>(handle);
  switch (input) {
    case CLK_REF: top->clk_ref = value; break;
    case DIV: top->div = value; break;
    case RST_N: top->rst_n = value; break;
    case EARLY: top->early = value; break;
    case LATE: top->late = value; break;
    case REG_WE: top->reg_we = value; break;
    case REG_ADDR: top->reg_addr = value; break;
    case REG_WDATA: top->reg_wdata = value; break;
    default: break;
  }
  top->eval();
}

uint32_t logic_outputs(void* handle) { return pack(static_cast<Vilcm_ctrl*>(handle)); }

// one reference period: the reference edge if it runs, the detector's new outputs, then the
// divider's rising edges in time order; outputs[0] follows the reference edge, outputs[1 + i]
// divider edge i
void logic_period(void* handle, int reference, int early, int late, int edges, uint32_t* outputs) {
  auto* top = static_cast<Vilcm_ctrl*>(handle);
  if (reference) {
    top->clk_ref = 1;
    top->eval();
  }
  outputs[0] = pack(top);
  top->early = early;
  top->late = late;
  top->clk_ref = 0;
  top->eval();
  for (int i = 0; i < edges; i++) {
    top->div = 1;
    top->eval();
    outputs[1 + i] = pack(top);
    top->div = 0;
    top->eval();
  }
}

}
