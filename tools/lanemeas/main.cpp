#include "commands.hpp"
#include "measure.hpp"

#include <cstdio>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

const char* usage = R"(usage: lanemeas SUBCOMMAND OPTIONS

Reads ngspice wrdata files written with wr_singlescale and wr_vecnames and
prints one "name = value" line a figure. Times and frequencies take SPICE
suffixes (6n, 62.5p, 16g). A column is named as in the header, and a bare
node name also finds v(node), i(node) or node#branch. Any missing or garbled
input, empty window or non-finite result prints a message on stderr, no
figures, and exits with status 1.

PRBS7 convention: x^7 + x^6 + 1 as a Fibonacci register, seeded with all
ones. Each bit is the register's last stage before the shift, so bit n =
bit n-6 xor bit n-7 and the sequence opens with 1111111000000100. Shift s
means that received bit i is compared with PRBS7 bit (i + s) mod 127.

  prbs --rate R --bits N --start T --rise T --node NODE [--name Vpat] [--skip S]
      Prints a PWL source from 0 to 1 V holding the PRBS7 mean (64/127)
      until --start, then N bits of 1/R each. Every edge is a linear ramp of
      --rise centred on its bit boundary. With --skip (0 to 126) the bits
      start at PRBS7 bit S, so that bit n is PRBS7 bit n + S.

  bits --file F --clock NAME --vth V --from T0 --to T1 --columns c0,c1,...
      Samples each column at every rising crossing of the clock through vth
      in [T0, T1] and slices it at vth. A word is the columns in the order
      given, and the stream is word after word. name+1 takes the column
      from the next clock edge, name-1 from the previous one. Prints bits,
      errors and shift against PRBS7, and inverted_errors for the inverted
      stream (an inverted stream counts as errors). At least 127 bits.

  eye --file F --p NAME --n NAME --rate R --from T0 --to T1 [--sample T]
      [--fold OUT]
      Folds v(p) - v(n) at the unit interval. The PRBS7 alignment comes from
      the phase (1/64 UI steps) whose signs match best, and the eye is
      measured with it over two UIs around that phase. Prints eye_height_mv
      (largest min of ones less max of zeros, negative when closed),
      eye_width_ui (open run around the tallest phase, edges interpolated),
      eye_center_ps (tallest phase from T0, modulo one UI) and, with
      --sample, the margins from T to the early and late edges of the open
      run. A closed eye has both edges at its tallest phase. --fold writes
      phase_ps and value_mv of every point in the window.

  slicers --file F --p NAME --n NAME --clock SLICER=NAME [--clock ...]
      --vth V --aperture T --rate R --from T0 --to T1 [--step T] [--model F]
      Folds v(p) - v(n) on each slicer's own instants, every rising crossing
      of its clock through vth in [T0, T1] plus the aperture. The bits sent
      come from the PRBS7 alignment of all the slicers' decisions in time
      order, which must take turns one unit interval apart. Each slicer's
      eye is scanned from one UI before to one UI after its instants in
      steps of --step (default 0.25p), and the open run at zero
      differential that holds the instants (else the nearest one, the
      earlier on a tie) gives SLICER_eye_width_ps and SLICER_margin_early_ps and
      SLICER_margin_late_ps, from the instants to its edges, a margin being
      negative when the edge lies past the instants. Also prints
      SLICER_height_mv (opening at the instants), SLICER_instants and
      SLICER_errors (decisions unlike the bits sent). A closed eye reads
      zero width and margins. The bits follow the decisions, so an instant
      outside every eye is measured against the eye of the bit that it
      decides. With --model, F holds the model's figures
      named model_SLICER_margin_early_ps and so on, and each of the three
      is also printed as the model less the deck, SLICER_margin_early_diff_ps,
      SLICER_margin_late_diff_ps and SLICER_eye_width_diff_ps.

  energy --file F --v NAME --i NAME --from T0 --to T1 --rate R
      Mean of v*i over [T0, T1] by the trapezoid rule: power_mw and
      energy_pj per bit. The current is taken with its sign as written, and
      a negative mean power is an error.

  supply --file F --v NAME --model M --model-v NAME --from T0 --to T1
      The die supply v of F against the model's replayed supply in M over
      [T0, T1]: supply_deck_pp_mv and supply_model_pp_mv (peak to peak),
      supply_pp_diff_mv (the model's less the deck's) and
      supply_max_diff_mv, the largest difference at the samples of either
      file, the other interpolated.

  drift --file F --p NAME --n NAME --at T0 --at T1 --ratio K
      Mean of v(p) - v(n) over the 1 ns ending at each instant, printed as
      offset_loop_start_mv and offset_loop_end_mv, and their signed change
      times K as offset_loop_change_in_mv.

  detector --ac F --pulse F --ui T --rise T --at F [--start T]
      The ac file holds frequency, real and imaginary part of one current,
      the pulse file time and that current for a pattern pulse of one UI
      whose leading ramp starts at --start (default 0) and lasts --rise,
      with the trailing ramp starting one UI later, as from
      PULSE(0 1 start rise rise ui-rise). Prints loss_db at --at
      against the lowest frequency, and pulse_error_pct, the largest
      difference between the pulse (less its value at --start) and the
      inverse FFT of H(f) times the spectrum of the same pulse, over the
      peak of the pulse. H is interpolated in magnitude and unwrapped phase
      onto a uniform grid, held at its lowest frequency down to DC and zero
      above its highest.

  mismatch --netlist F --cell NAME --name NEW --seed N --sigma V [--only RE]
      Prints, instead of figures, a copy of subcircuit NAME of the netlist F
      under the name NEW, with a copy of every subcircuit below it for each
      instance, named NEW_x1_x2 down the instance path. Every transistor
      (name starting with N) whose own name matches RE (default: all) gets
      delvtrand = V / sqrt(nfin) times a standard normal draw. The draws come
      from a 64-bit Mersenne Twister seeded with N through the Box-Muller
      form, in netlist order, each copy before the copies below it. A comment
      line per transistor closes the output with its path and shift. In the
      kit's BSIM-CMG a positive delvtrand lowers the threshold.

  noise --file F --gain NAME --to F [--from F] [--output NAME]
      [--group NAME=PATTERN[,PATTERN...]]...
      The file holds frequency, the gain from the input to the output
      (magnitude, V/A) and the output noise density of each generator in
      V/sqrt(Hz), as the noise1 plot of a noise analysis with a summary
      holds them. Every column but the frequency, the gain and --output is
      a generator. Each generator's density squared over the gain squared
      is integrated by the trapezoid rule on the given grid from --from
      (default the first frequency) to --to, which must lie inside the
      data. Prints generators, output_noise_mv, input_noise_ua and
      NAME_ua for each group, input-referred and rms, then rest_ua for
      the generators no group takes. A pattern matches a whole column name,
      without regard to case, with * for any run of characters and ? for
      one. A generator belongs to the first group, in the order given,
      with a pattern that matches it, and a group that takes no generator
      is an error. With --output, that column is the total output density,
      and the generators must add up to it in power within 0.1% at every
      frequency.

  clockpath --matched F0,F1,... --seed F0,F1,... [--seed ...] --code C0
      [--code C1 ...] --end T --vth V --settle-limit T --table OUT
      Compares the slicer clocks of mismatched runs of the clock path with a
      matched run of the same deck. Each file holds v(clk_d), v(clk_db),
      v(clk_e) and v(clk_eb) of one transient at one data code, the files of
      a run in the order of the codes. In the matched run the last two rises
      through vth before --end are taken, and in each seed's run the rises
      nearest to them, within a third of the 125 ps period. A clock's change
      is its last rise less the matched one, positive when later, and the
      earlier rise's change must lie within --settle-limit of it. At each
      code, spacing is the largest less the smallest change of the four
      clocks, skew the larger of |e0 - d0| and |e1 - d1|, duty |d1 - d0| and
      edge duty |e1 - e0| (d0 to e1 being clk_d, clk_db, clk_e, clk_eb), and
      INL a clock's change less its mean over the codes. A seed's figures
      are the largest over the codes, and the worst seed, numbered from 1 in
      the order given, has the largest spacing (the first on a tie). Prints
      the worst seed's figures, the largest of each over the seeds, the mean
      and standard deviation of the spacing, each seed's spacing and the
      settling, and writes the worst seed's changes in ps to OUT as
      code d0_ps d1_ps e0_ps e1_ps.

  loop --file F
      F holds frequency, real and imaginary part of a loop gain, as
      wrdata writes one complex vector, in at least four rows. Every 0
      dB crossing is found on a cubic in log frequency through the four
      nearest samples of dB, and its phase on the same kind of cubic
      through the phase, unwrapped the shorter way from sample to
      sample. The loop's sign comes from its phase at the lowest
      frequency, lf_phase_deg, which must lie within 20 degrees of 0 or
      180. A crossing's margin is 180 degrees plus its phase less that
      multiple of 180, wrapped into (-180, 180]. A rising crossing (the
      gain going above 0 dB) takes the magnitude of that, its angle from
      -1, because a lead there is not a lag past -1 and the falling
      crossing after it judges the rest. The least margin over the
      crossings is printed as pm_deg with its frequency as crossing_ghz.
      Also prints crossings (the count) and lf_phase_deg. A loop below 0
      dB everywhere reads pm_deg = 180 and crossing_ghz = 0, and a loop
      not below 0 dB at the highest frequency is an error.
)";

}

int main(int argc, char** argv)
{
    std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty()) {
        std::cerr << usage;
        return 2;
    }
    if (words.front() == "help" || words.front() == "--help" || words.front() == "-h") {
        std::cout << usage;
        return 0;
    }

    const std::map<std::string, std::string (*)(Options&)> commands = {
        {"prbs", run_prbs},     {"bits", run_bits},   {"eye", run_eye},
        {"energy", run_energy}, {"drift", run_drift}, {"detector", run_detector},
        {"mismatch", run_mismatch}, {"noise", run_noise}, {"clockpath", run_clockpath},
        {"slicers", run_slicers}, {"supply", run_supply}, {"loop", run_loop},
    };
    auto command = commands.find(words.front());
    if (command == commands.end()) {
        std::cerr << "lanemeas: unknown subcommand '" << words.front() << "'\n";
        return 2;
    }

    std::string output;
    try {
        Options options(std::vector<std::string>(words.begin() + 1, words.end()));
        output = command->second(options);
    } catch (const MeasureError& error) {
        std::cerr << "lanemeas " << words.front() << ": " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "lanemeas " << words.front() << ": " << error.what() << "\n";
        return 1;
    }
    std::cout << output << std::flush;
    return std::cout ? 0 : 1;
}
