#pragma once

#include <cstdint>
#include <memory>

class Vlane_logic;

struct Bundle {
    std::uint8_t d0q = 0, d1q = 0, e0q = 0, e1q = 0;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void clock(const Bundle& inputs);
    void hold_reset(bool asserted);
    void bus(bool write, int address, int value);

    std::uint32_t seld() const;
    std::uint32_t sele() const;
    int trim_bits(int slicer) const;
    bool cal_en() const;
    bool locked() const;
    bool failed() const;
    bool word_clk() const;
    int read_data() const;
    int state() const;

private:
    std::unique_ptr<Vlane_logic> top;
};
