#include "logic.hpp"

#include "Vlane_logic.h"
#include "Vlane_logic___024root.h"
#include "verilated.h"

Logic::Logic() : top(std::make_unique<Vlane_logic>())
{
    top->ck2 = 0;
    top->rst_n = 0;
    top->reg_write = 0;
    top->reg_address = 0;
    top->reg_write_data = 0;
    top->d0q = top->d1q = top->e0q = top->e1q = 0;
    top->eval();
}

Logic::~Logic()
{
    top->final();
}

// inputs change on the fall of ck2, the logic captures them on its rise
void Logic::clock(const Bundle& inputs)
{
    top->ck2 = 0;
    top->d0q = inputs.d0q;
    top->d1q = inputs.d1q;
    top->e0q = inputs.e0q;
    top->e1q = inputs.e1q;
    top->eval();
    top->ck2 = 1;
    top->eval();
}

void Logic::hold_reset(bool asserted)
{
    top->rst_n = asserted ? 0 : 1;
    top->eval();
}

void Logic::bus(bool write, int address, int value)
{
    top->reg_write = write;
    top->reg_address = static_cast<std::uint8_t>(address);
    top->reg_write_data = static_cast<std::uint16_t>(value);
}

std::uint32_t Logic::seld() const { return top->seld; }
std::uint32_t Logic::sele() const { return top->sele; }
bool Logic::cal_en() const { return top->cal_en; }
bool Logic::locked() const { return top->locked; }
bool Logic::failed() const { return top->failed; }
bool Logic::word_clk() const { return top->word_clk; }
int Logic::read_data() const { return top->reg_read_data; }

// the sequencer's state, for benches that act on a training step
int Logic::state() const { return top->rootp->lane_logic__DOT__state; }

int Logic::trim_bits(int slicer) const
{
    switch (slicer) {
    case 0: return top->trim_d0;
    case 1: return top->trim_d1;
    case 2: return top->trim_e0;
    default: return top->trim_e1;
    }
}
