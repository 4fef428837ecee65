// d_cosim entry for eadc_model_cosim, built with Verilator's --timing
//
// ngspice's own Verilator shim frees the VerilatedContext when its setup returns, and its timing
// step then reads the freed context and crashes. Here each instance owns its context.
#include <cmath>
#include <cstdint>
#include <cstring>

#include "Veadc_model_cosim.h"
#include "verilated.h"

extern "C" {
#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"
}

namespace {

constexpr unsigned PIN_BITS = 13;
constexpr unsigned CODE_BITS = 16;
constexpr unsigned OUTPUT_BITS = 10;

// dout[9:8] are the model's pulse-former outputs
constexpr unsigned PULSE_BITS = 2;

struct Instance {
  VerilatedContext context;
  Veadc_model_cosim *model = nullptr;
  unsigned char outputs[OUTPUT_BITS] = {};
  unsigned first_reported = 0;
};

// Port bits arrive most significant first, as d_cosim lists its vector
template <typename Port>
void set_bit(Port &port, unsigned width, unsigned index, bool level) {
  const Port mask = static_cast<Port>(1u << (width - 1 - index));
  port = level ? static_cast<Port>(port | mask) : static_cast<Port>(port & ~mask);
}

void accept_input(co_info *info, unsigned index, Digital_t *value) {
  auto *instance = static_cast<Instance *>(info->handle);
  if (value->state == UNKNOWN) return;
  const bool level = value->state == ONE;
  auto *model = instance->model;
  if (index < PIN_BITS)
    set_bit(model->pins, PIN_BITS, index, level);
  else if ((index -= PIN_BITS) < CODE_BITS)
    set_bit(model->vinp_code, CODE_BITS, index, level);
  else if ((index -= CODE_BITS) < CODE_BITS)
    set_bit(model->vinm_code, CODE_BITS, index, level);
}

// Report changed outputs, and whether there were any
bool report_outputs(co_info *info, Instance *instance) {
  bool changed = false;
  for (unsigned index = instance->first_reported; index < OUTPUT_BITS; ++index) {
    const unsigned char level = instance->model->dout >> (OUTPUT_BITS - 1 - index) & 1;
    if (level == instance->outputs[index]) continue;
    instance->outputs[index] = level;
    Digital_t value = {level ? ONE : ZERO, STRONG};
    info->out_fn(info, index, &value);
    changed = true;
  }
  return changed;
}

// Run the model's own events up to ngspice's time, stopping early at an output change so that
// ngspice can shorten its step to that moment
void step(co_info *info) {
  auto *instance = static_cast<Instance *>(info->handle);
  auto &context = instance->context;
  const double tick = std::pow(10.0, context.timeprecision());
  const uint64_t target = static_cast<uint64_t>(std::llround(info->vtime / tick));
  uint64_t now;
  do {
    now = instance->model->eventsPending() ? instance->model->nextTimeSlot() : target;
    if (now > target) now = target;
    if (now < context.time()) now = context.time();
    context.time(now);
    instance->model->eval();
  } while (!report_outputs(info, instance) && now < target);
  if (now < target) info->vtime = now * tick;
}

void cleanup(co_info *info) {
  auto *instance = static_cast<Instance *>(info->handle);
  instance->model->final();
  delete instance->model;
  delete instance;
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  auto *instance = new Instance;
  instance->model = new Veadc_model_cosim{&instance->context};

  // Initial blocks run at time 0, before ngspice's first step
  instance->model->eval();
  // sim_args "word" leaves the pulses unreported, so that every output changes on a FREF edge
  for (unsigned index = 0; index < info->sim_argc; ++index)
    if (std::strcmp(info->sim_argv[index], "word") == 0) instance->first_reported = PULSE_BITS;

  info->handle = instance;
  info->step = step;
  info->in_fn = accept_input;
  info->cleanup = cleanup;
  info->in_count = PIN_BITS + 2 * CODE_BITS;
  info->out_count = OUTPUT_BITS;
  info->inout_count = 0;
  info->method = Both;
}
