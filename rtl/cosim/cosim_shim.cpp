// d_cosim entry point for the Verilated wrapper with one input and one output vector.
//
// d_cosim numbers the bits of each vector from its MSB, so port index 0 is
// in_vec[IN_MSB] and out_vec[OUT_MSB]. We shift 64-bit masks throughout
// because the output vector is wider than 32 bits.

#include <cstdint>
#include <memory>
#include <type_traits>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// written by build.sh from the Verilated port list
#include "cosim_widths.h"

#ifndef IN_MSB
#error "IN_MSB must give the MSB of in_vec"
#endif
#ifndef OUT_MSB
#error "OUT_MSB must give the MSB of out_vec"
#endif

namespace {

struct Session {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vlng> model;
  std::uint64_t reported = 0;
  bool first = true;
};

using InputWord = std::remove_reference_t<decltype(std::declval<Vlng&>().in_vec)>;

Session* session_of(co_info* info) { return static_cast<Session*>(info->handle); }

void accept_input(co_info* info, unsigned int index, Digital_t* value) {
  if (index > IN_MSB || value->state == UNKNOWN) return;

  // Verilator is two-state, so an unknown input keeps its last value
  Session* session = session_of(info);
  std::uint64_t word = session->model->in_vec;
  const std::uint64_t mask = std::uint64_t{1} << (IN_MSB - index);
  word = value->state == ONE ? (word | mask) : (word & ~mask);
  session->model->in_vec = static_cast<InputWord>(word);
}

void step(co_info* info) {
  Session* session = session_of(info);
  session->model->eval();

  // report changed bits, every bit on the first call
  const std::uint64_t now = session->model->out_vec;
  const std::uint64_t changed = session->first ? ~std::uint64_t{0} : now ^ session->reported;
  for (unsigned int index = 0; index <= OUT_MSB; ++index) {
    const std::uint64_t mask = std::uint64_t{1} << (OUT_MSB - index);
    if (!(changed & mask)) continue;
    Digital_t value = {(now & mask) ? ONE : ZERO, STRONG};
    info->out_fn(info, index, &value);
  }
  session->reported = now;
  session->first = false;
}

void cleanup(co_info* info) {
  Session* session = session_of(info);
  if (!session) return;
  session->model->final();
  delete session;
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info* info) {
  auto* session = new Session;
  session->context = std::make_unique<VerilatedContext>();
  session->model = std::make_unique<Vlng>(session->context.get());

  // Verilator starts every register at zero and sees no edge on a reset that
  // is already low, so we drive every input high and then low once. The
  // falling rst_n loads the reset values before the first SPICE input.
  session->model->in_vec = static_cast<InputWord>(~std::uint64_t{0} >> (63 - IN_MSB));
  session->model->eval();
  session->model->in_vec = 0;
  session->model->eval();

  info->handle = session;
  info->in_count = IN_MSB + 1;
  info->out_count = OUT_MSB + 1;
  info->inout_count = 0;
  info->in_fn = accept_input;
  info->step = step;
  info->cleanup = cleanup;
  info->method = After_input;
}
