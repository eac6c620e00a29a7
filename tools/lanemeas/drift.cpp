#include "commands.hpp"
#include "measure.hpp"
#include "table.hpp"

std::string run_drift(Options& options)
{
    std::string path = options.text("file");
    std::string p_name = options.text("p");
    std::string n_name = options.text("n");
    std::vector<double> instants = options.numbers("at");
    double ratio = options.number("ratio");
    options.finish();

    if (instants.size() != 2)
        fail("--at must be given exactly twice, start then end");
    Table table = read_table(path);
    Trace offset = difference(table.trace(p_name), table.trace(n_name));

    const double span = 1e-9;
    double start = offset.mean(instants[0] - span, instants[0]);
    double end = offset.mean(instants[1] - span, instants[1]);
    return format_figures({
        {"offset_loop_start_mv", start * 1e3, false},
        {"offset_loop_end_mv", end * 1e3, false},
        {"offset_loop_change_in_mv", (end - start) * ratio * 1e3, false},
    });
}
