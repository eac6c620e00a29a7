#include "commands.hpp"
#include "measure.hpp"
#include "table.hpp"

std::string run_energy(Options& options)
{
    std::string path = options.text("file");
    std::string v_name = options.text("v");
    std::string i_name = options.text("i");
    double t0 = options.number("from");
    double t1 = options.number("to");
    double rate = options.number("rate");
    options.finish();

    if (!(rate > 0.0))
        fail("--rate must be positive");
    Table table = read_table(path);
    Trace power = product(table.trace(v_name), table.trace(i_name));
    double mean_power = power.mean(t0, t1);
    if (mean_power < 0.0)
        fail("mean power is negative, check the sign of " + i_name);

    return format_figures({
        {"power_mw", mean_power * 1e3, false},
        {"energy_pj", mean_power / rate * 1e12, false},
    });
}
