// runs latis_model for a list of charges and prints the peak that each one gives at out
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vlatis_model.h"
#include "verilated.h"

namespace {

struct Charge {
    double time_ns;
    double charge_fc;
};

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "latis_model: %s\n", message.c_str());
    std::exit(1);
}

std::string trim(const std::string& text) {
    const char* space = " \t\r";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail(path + ": cannot open");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) lines.push_back(line);
    if (file.bad()) fail(path + ": read error");
    return lines;
}

std::map<std::string, double*> parameter_ports(Vlatis_model& model) {
    return {
        {"csa_gain_mv_fc", &model.csa_gain_mv_fc},
        {"csa_rise_ns", &model.csa_rise_ns},
        {"csa_loop_ns", &model.csa_loop_ns},
        {"csa_decay_ns", &model.csa_decay_ns},
        {"y_low_mv", &model.y_low_mv},
        {"y_high_mv", &model.y_high_mv},
        {"diff_gain", &model.diff_gain},
        {"diff_tau_ns", &model.diff_tau_ns},
        {"diff_cell_ns", &model.diff_cell_ns},
        {"pole_zero_ns", &model.pole_zero_ns},
        {"na1_gain", &model.na1_gain},
        {"na1_tau_ns", &model.na1_tau_ns},
        {"na1_cell_ns", &model.na1_cell_ns},
        {"na1_scale_mv", &model.na1_scale_mv},
        {"na1_load_mv", &model.na1_load_mv},
        {"na1_low_mv", &model.na1_low_mv},
        {"na1_high_mv", &model.na1_high_mv},
        {"n2_gain", &model.n2_gain},
        {"n2_tau_ns", &model.n2_tau_ns},
        {"n2_cell_ns", &model.n2_cell_ns},
        {"n2_scale_mv", &model.n2_scale_mv},
        {"n2_load_mv", &model.n2_load_mv},
        {"n2_low_mv", &model.n2_low_mv},
        {"n2_high_mv", &model.n2_high_mv},
        {"na2_gain", &model.na2_gain},
        {"na2_tau_ns", &model.na2_tau_ns},
        {"na2_cell_ns", &model.na2_cell_ns},
        {"na2_scale_mv", &model.na2_scale_mv},
        {"na2_load_mv", &model.na2_load_mv},
        {"na2_low_mv", &model.na2_low_mv},
        {"na2_high_mv", &model.na2_high_mv},
        {"n4_gain", &model.n4_gain},
        {"n4_tau_ns", &model.n4_tau_ns},
        {"n4_cell_ns", &model.n4_cell_ns},
        {"n4_scale_mv", &model.n4_scale_mv},
        {"n4_load_mv", &model.n4_load_mv},
        {"n4_low_mv", &model.n4_low_mv},
        {"n4_high_mv", &model.n4_high_mv},
        {"sf_gain", &model.sf_gain},
        {"sf_tau_ns", &model.sf_tau_ns},
        {"out_low_mv", &model.out_low_mv},
        {"out_high_mv", &model.out_high_mv},
        {"baseline_mv", &model.baseline_mv},
    };
}

// every parameter exactly once, as name = value
void read_parameters(const std::string& path, Vlatis_model& model, double step_ns) {
    auto ports = parameter_ports(model);
    std::map<std::string, double> values;
    auto lines = read_lines(path);
    for (size_t index = 0; index < lines.size(); ++index) {
        std::string where = path + ":" + std::to_string(index + 1);
        std::string line = trim(lines[index]);
        if (line.empty() || line[0] == '#') continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos) fail(where + ": expected name = value");
        std::string name = trim(line.substr(0, equals));
        std::string text = trim(line.substr(equals + 1));
        if (ports.find(name) == ports.end()) fail(where + ": unknown parameter '" + name + "'");
        if (values.count(name)) fail(where + ": " + name + " given twice");
        double value;
        if (!parse_number(text, value)) fail(where + ": cannot read '" + text + "' as a number");
        values[name] = value;
    }
    for (auto& [name, port] : ports) {
        auto found = values.find(name);
        if (found == values.end()) fail(path + ": parameter " + name + " is missing");
        *port = found->second;
    }
    for (const char* name : {"csa_loop_ns", "csa_decay_ns", "diff_cell_ns", "pole_zero_ns", "na1_cell_ns",
                             "n2_cell_ns", "na2_cell_ns", "n4_cell_ns", "sf_tau_ns",
                             "na1_scale_mv", "n2_scale_mv", "na2_scale_mv", "n4_scale_mv", "na1_load_mv",
                             "n2_load_mv", "na2_load_mv", "n4_load_mv"}) {
        if (values[name] <= 0) fail(path + ": " + name + " must be positive");
    }
    // the nodes integrate by forward steps, which stay stable and close only well below their time constant
    for (const char* name : {"csa_rise_ns", "diff_tau_ns", "na1_tau_ns", "n2_tau_ns", "na2_tau_ns", "n4_tau_ns"}) {
        if (values[name] < 5 * step_ns)
            fail(path + ": " + name + " must be at least 5 steps of " + std::to_string(step_ns) + " ns");
    }
    for (const char* node : {"y", "na1", "n2", "na2", "n4", "out"}) {
        std::string low = std::string(node) + "_low_mv";
        std::string high = std::string(node) + "_high_mv";
        if (!(values[low] < 0 && values[high] > 0)) fail(path + ": " + low + " and " + high + " must bracket 0");
    }
}

// time in ns and charge in fC a line, in time order
std::vector<Charge> read_charges(const std::string& path) {
    std::vector<Charge> charges;
    auto lines = read_lines(path);
    for (size_t index = 0; index < lines.size(); ++index) {
        std::string where = path + ":" + std::to_string(index + 1);
        std::string line = trim(lines[index]);
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string time_text, charge_text, extra;
        fields >> time_text >> charge_text;
        Charge charge;
        if (!parse_number(time_text, charge.time_ns) || !parse_number(charge_text, charge.charge_fc) ||
            (fields >> extra))
            fail(where + ": expected a time in ns and a charge in fC");
        if (charge.time_ns < 0) fail(where + ": negative time");
        if (charge.charge_fc == 0) fail(where + ": zero charge");
        if (!charges.empty() && charge.time_ns <= charges.back().time_ns)
            fail(where + ": times must rise");
        charges.push_back(charge);
    }
    if (charges.empty()) fail(path + ": no charges");
    return charges;
}

// the benches' charge: 1 ns pulse, 0.5 ns edges and 0.5 ns flat, in fC/ns
double charge_current(const std::vector<Charge>& charges, double time_ns) {
    double current = 0;
    for (const auto& charge : charges) {
        double t = time_ns - charge.time_ns;
        double shape = 0;
        if (t > 0 && t < 0.5) shape = t / 0.5;
        else if (t >= 0.5 && t <= 1.0) shape = 1;
        else if (t > 1.0 && t < 1.5) shape = (1.5 - t) / 0.5;
        current += shape * charge.charge_fc;
    }
    return current;
}

void usage() {
    fail("usage: latis_model [--step NS] [--end NS] [--wave FILE] PARAMETERS CHARGES");
}

}  // namespace

int main(int argc, char** argv) {
    double step_ns = 0.01;
    double end_ns = -1;
    std::string wave_path;
    std::vector<std::string> files;
    for (int index = 1; index < argc; ++index) {
        std::string argument = argv[index];
        if (argument == "--step" || argument == "--end" || argument == "--wave") {
            if (index + 1 >= argc) usage();
            std::string value = argv[++index];
            if (argument == "--wave") {
                wave_path = value;
                continue;
            }
            double number;
            if (!parse_number(value, number) || number <= 0) fail(argument + ": expected a positive number");
            (argument == "--step" ? step_ns : end_ns) = number;
        } else if (!argument.empty() && argument[0] == '-') {
            usage();
        } else {
            files.push_back(argument);
        }
    }
    if (files.size() != 2) usage();
    if (step_ns > 0.1) fail("--step must be 0.1 ns or less");

    auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vlatis_model>(context.get());
    read_parameters(files[0], *model, step_ns);
    auto charges = read_charges(files[1]);
    if (end_ns < 0) end_ns = charges.back().time_ns + 400;
    if (end_ns <= charges.back().time_ns) fail("--end must follow the last charge");

    std::FILE* wave = nullptr;
    if (!wave_path.empty()) {
        wave = std::fopen(wave_path.c_str(), "w");
        if (!wave) fail(wave_path + ": cannot write");
        std::fprintf(wave, "time_ns y d na1 n2 na2 n4 out\n");
    }

    // one clock cycle a step; each charge keeps the extreme of its own sign until the next one
    std::vector<double> amplitude(charges.size(), 0.0);
    std::vector<double> at_ns(charges.size(), 0.0);
    model->step_ns = step_ns;
    model->clk = 0;
    model->charge_fc_ns = 0;
    model->eval();
    double baseline = model->baseline_mv;
    long steps = std::lround(end_ns / step_ns);
    size_t current = 0;
    for (long index = 0; index < steps; ++index) {
        double time_ns = index * step_ns;
        model->charge_fc_ns = charge_current(charges, time_ns + 0.5 * step_ns);
        model->clk = 1;
        model->eval();
        model->clk = 0;
        model->eval();
        double now = time_ns + step_ns;
        double out = model->out;
        if (!std::isfinite(out)) fail("output is not finite at " + std::to_string(now) + " ns");
        while (current + 1 < charges.size() && now >= charges[current + 1].time_ns) ++current;
        if (now >= charges[current].time_ns) {
            double pulse = out - baseline;
            bool positive = charges[current].charge_fc > 0;
            if ((positive && pulse > amplitude[current]) || (!positive && pulse < amplitude[current])) {
                amplitude[current] = pulse;
                at_ns[current] = now;
            }
        }
        if (wave)
            std::fprintf(wave, "%.4f %.6f %.6f %.6f %.6f %.6f %.6f %.6f\n", now, model->y, model->d, model->na1,
                         model->n2, model->na2, model->n4, out);
    }
    if (wave && std::fclose(wave) != 0) fail(wave_path + ": write error");
    model->final();

    std::printf("baseline_mv = %.6f\n", baseline);
    std::printf("# charge time_ns charge_fc amplitude_mv at_ns\n");
    for (size_t index = 0; index < charges.size(); ++index) {
        std::printf("peak %zu %.4f %.6g %.6f %.4f\n", index + 1, charges[index].time_ns, charges[index].charge_fc,
                    amplitude[index], at_ns[index]);
    }
    return 0;
}
