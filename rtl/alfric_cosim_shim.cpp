// =============================================================================
// alfric_cosim_shim.cpp  d_cosim interface of the Verilated sequencer
// =============================================================================
//
// ngspice's d_cosim code model loads build/cosim/alfric_cosim.so and calls
// Cosim_setup() once for every analysis, so every transient starts a fresh
// sequencer. Port order is that of the d_cosim instance in alfric_logic.sp:
// index 0 is the MSB of each vector,
//   inputs  din[3:0]   = {lo, hi, rst_n, clk}
//   outputs dout[12:0] = {valid, code[7:0], sel_b, sel_a, sel_f, sel_s}
//
// Each instance keeps its own Verilator context, model and record of the
// outputs it has driven; nothing is shared between instances.
//
// d_cosim starts each analysis with every output node at ZERO, but its record
// of the driven values is left unset: an output whose first change happens to
// equal that stale record is never driven onto its node. A trim search ran
// into this now and then, with a select or valid stuck low for a whole
// conversion (design notes, section 2). The first step of each instance
// therefore reports every output, all ZERO, which sets d_cosim's record to
// what the nodes hold before any output changes.

#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Valfric_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned kInputs = 4;    // din width
constexpr unsigned kOutputs = 13;  // dout width

struct Instance {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Valfric_cosim> model;
  uint32_t driven = 0;  // dout as last reported to d_cosim
  bool reported = false;
};

Instance *instance_of(co_info *info) {
  return static_cast<Instance *>(info->handle);
}

// d_cosim input index i is din bit (kInputs - 1 - i). Verilator is two-state,
// so an UNKNOWN input leaves the bit as it was; the input bridges have one
// threshold and never pass UNKNOWN.
void accept_input(co_info *info, unsigned index, Digital_t *value) {
  if (index >= kInputs || value->state == UNKNOWN) return;
  Instance *self = instance_of(info);
  const uint8_t mask = static_cast<uint8_t>(1u << (kInputs - 1 - index));
  if (value->state == ONE)
    self->model->din |= mask;
  else
    self->model->din &= static_cast<uint8_t>(~mask);
}

// Evaluate after each input change and report the outputs that moved; on the
// instance's first step, report all of them.
void step(co_info *info) {
  Instance *self = instance_of(info);
  Verilated::threadContextp(self->context.get());
  self->model->eval();
  const uint32_t now = self->model->dout;
  for (unsigned index = 0; index < kOutputs; ++index) {
    const uint32_t mask = 1u << (kOutputs - 1 - index);
    if (self->reported && ((now ^ self->driven) & mask) == 0) continue;
    Digital_t value = {(now & mask) ? ONE : ZERO, STRONG};
    (*info->out_fn)(info, index, &value);
  }
  self->driven = now;
  self->reported = true;
}

void cleanup(co_info *info) {
  delete instance_of(info);
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  Instance *self = new Instance;
  self->context.reset(new VerilatedContext);
  self->context->randReset(0);  // every register starts at 0
  self->model.reset(new Valfric_cosim{self->context.get()});
  info->handle = self;
  info->in_count = kInputs;
  info->out_count = kOutputs;
  info->inout_count = 0;
  info->in_fn = accept_input;
  info->step = step;
  info->cleanup = cleanup;
  info->method = After_input;  // Verilator needs an input change to advance
}
