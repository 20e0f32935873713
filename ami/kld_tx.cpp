#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <new>
#include <string>
#include <vector>

namespace {

constexpr long units = 64;
constexpr long pre_max = 15;
constexpr long post_max = 31;
constexpr long sum_max = 28;
constexpr long main_max = units - 1;

struct Model {
    std::string message;
    std::string parameters_out;
    long samples_per_ui = 0;
    double pre = 0.0;
    double main = 0.0;
    double post = 0.0;
    std::vector<double> history;
};

struct Setting {
    long pre = -1;
    long post = -1;
};

// parameter string

struct Token {
    enum Kind { open, close, atom, end } kind;
    std::string text;
    size_t position;
};

std::vector<Token> tokenise(const std::string &text, std::string &error)
{
    std::vector<Token> tokens;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (c == ' ' || c == '\t' || c == '\n' || c == '\r') {
            ++i;
        } else if (c == '(') {
            tokens.push_back({Token::open, "(", i++});
        } else if (c == ')') {
            tokens.push_back({Token::close, ")", i++});
        } else if (c == '"') {
            size_t close = text.find('"', i + 1);
            if (close == std::string::npos) {
                error = "the parameter string has an unterminated quote at character " + std::to_string(i);
                return {};
            }
            tokens.push_back({Token::atom, text.substr(i, close - i + 1), i});
            i = close + 1;
        } else {
            size_t start = i;
            while (i < text.size() && text[i] != '(' && text[i] != ')' && text[i] != '"' && text[i] != ' ' &&
                   text[i] != '\t' && text[i] != '\n' && text[i] != '\r')
                ++i;
            tokens.push_back({Token::atom, text.substr(start, i - start), start});
        }
    }
    tokens.push_back({Token::end, "", text.size()});
    return tokens;
}

std::string where(const Token &token)
{
    if (token.kind == Token::end)
        return "at the end of the parameter string";
    return "at character " + std::to_string(token.position) + " ('" + token.text + "')";
}

bool read_integer(const std::string &text, long &value)
{
    if (text.empty())
        return false;
    char *stop = nullptr;
    errno = 0;
    value = std::strtol(text.c_str(), &stop, 10);
    return errno == 0 && *stop == '\0';
}

std::string range_text(const std::string &name)
{
    return "0.." + std::to_string(name == "pre" ? pre_max : post_max);
}

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// (root (pre 1) (post 19)), each leaf once and nothing else
bool parse(const char *input, Setting &setting, std::string &error)
{
    if (input == nullptr) {
        error = "no parameter string was given";
        return false;
    }
    std::vector<Token> tokens = tokenise(input, error);
    if (tokens.empty())
        return false;

    size_t k = 0;
    if (tokens[k].kind != Token::open) {
        error = "the parameter string must open with '(' " + where(tokens[k]);
        return false;
    }
    ++k;
    if (tokens[k].kind != Token::atom) {
        error = "the parameter string has no root name " + where(tokens[k]);
        return false;
    }
    ++k;

    const std::string names[] = {"pre", "post"};
    bool seen[2] = {false, false};
    while (tokens[k].kind == Token::open) {
        const Token &name = tokens[k + 1];
        if (name.kind != Token::atom) {
            error = "expected a parameter name " + where(name);
            return false;
        }
        if (name.text == "main") {
            error = "main is not an input: the model sets it to 63 - pre - post and returns it";
            return false;
        }
        if (name.text == "swing") {
            error = "swing is not an input: the IBIS model carries the measured swing";
            return false;
        }
        int index = -1;
        for (int n = 0; n < 2; ++n)
            if (name.text == names[n])
                index = n;
        if (index < 0) {
            error = "unknown parameter '" + name.text + "'; the model takes pre and post";
            return false;
        }
        if (seen[index]) {
            error = name.text + " is given twice";
            return false;
        }
        const Token &value = tokens[k + 2];
        if (value.kind != Token::atom || tokens[k + 3].kind != Token::close) {
            const Token &wrong = value.kind != Token::atom ? value : tokens[k + 3];
            error = name.text + " must hold exactly one value (" + range_text(name.text) + ") " + where(wrong);
            return false;
        }
        seen[index] = true;
        long code = 0;
        if (!read_integer(value.text, code)) {
            error = name.text + " = " + value.text + " is not an integer code (" + range_text(name.text) + ")";
            return false;
        }
        (index == 0 ? setting.pre : setting.post) = code;
        k += 4;
    }
    if (tokens[k].kind != Token::close) {
        error = "expected '(' or ')' " + where(tokens[k]);
        return false;
    }
    if (tokens[k + 1].kind != Token::end) {
        error = "unexpected text after the closing ')' " + where(tokens[k + 1]);
        return false;
    }
    for (int n = 0; n < 2; ++n) {
        if (!seen[n]) {
            error = names[n] + " is missing (" + range_text(names[n]) + ")";
            return false;
        }
    }
    return true;
}

// the register file refuses the same writes, so a setting it cannot hold is never modelled
bool check(const Setting &setting, std::string &error)
{
    if (setting.pre < 0 || setting.pre > pre_max) {
        error = "pre = " + std::to_string(setting.pre) + " is outside its range " + range_text("pre");
        return false;
    }
    if (setting.post < 0 || setting.post > post_max) {
        error = "post = " + std::to_string(setting.post) + " is outside its range " + range_text("post");
        return false;
    }
    if (setting.pre + setting.post > sum_max) {
        error = "pre + post = " + std::to_string(setting.pre + setting.post) + " is over " + std::to_string(sum_max) +
                ", which the tap registers refuse";
        return false;
    }
    return true;
}

// out[n] = pre*in[n] + main*in[n - N] + post*in[n - 2N], with N samples per UI
void equalise(const Model &model, const double *input, double *output, long size, const double *history)
{
    long ui = model.samples_per_ui;
    auto at = [&](long n) { return n >= 0 ? input[n] : (history ? history[2 * ui + n] : 0.0); };
    for (long n = 0; n < size; ++n)
        output[n] = model.pre * at(n) + model.main * at(n - ui) + model.post * at(n - 2 * ui);
}

long fail(Model *model, char **msg, const std::string &error)
{
    model->message = "kld_tx: " + error;
    if (msg)
        *msg = const_cast<char *>(model->message.c_str());
    return 0;
}

} // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    if (AMI_memory_handle == nullptr)
        return 0;

    // the model is handed back even when AMI_Init fails, so that it holds the message until AMI_Close
    Model *model = new (std::nothrow) Model;
    *AMI_memory_handle = model;
    if (model == nullptr)
        return 0;

    try {
        model->parameters_out = "(kld_tx)";
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());

        Setting setting;
        std::string error;
        if (!parse(AMI_parameters_in, setting, error) || !check(setting, error))
            return fail(model, msg, error);

        if (impulse_matrix == nullptr || row_size <= 0 || aggressors < 0)
            return fail(model, msg, "the impulse matrix is empty or has a negative aggressor count");
        if (!(sample_interval > 0.0) || !(bit_time > 0.0))
            return fail(model, msg, "bit_time and sample_interval must be positive");
        double ratio = bit_time / sample_interval;
        long samples = std::lround(ratio);
        if (samples < 1 || std::fabs(ratio - samples) > 1e-6 * ratio)
            return fail(model, msg, "bit_time / sample_interval = " + format_number(ratio) +
                                        " is not a whole number of samples");

        long main = main_max - setting.pre - setting.post;
        model->samples_per_ui = samples;
        model->pre = -static_cast<double>(setting.pre) / units;
        model->main = static_cast<double>(main + 1) / units;
        model->post = -static_cast<double>(setting.post) / units;
        model->history.assign(2 * samples, 0.0);
        model->parameters_out = "(kld_tx (main " + std::to_string(main) + "))";
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());

        // row 0 only, so the aggressor rows pass through unchanged
        std::vector<double> victim(impulse_matrix, impulse_matrix + row_size);
        equalise(*model, victim.data(), impulse_matrix, row_size, nullptr);

        model->message = "kld_tx: pre " + std::to_string(setting.pre) + ", post " + std::to_string(setting.post) +
                         ", main " + std::to_string(main) + ", taps " + format_number(model->pre) + " " +
                         format_number(model->main) + " " + format_number(model->post) + ", " +
                         std::to_string(samples) + " samples per UI";
        if (msg)
            *msg = const_cast<char *>(model->message.c_str());
        return 1;
    } catch (const std::exception &exception) {
        return fail(model, msg, exception.what());
    }
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory)
{
    (void)clock_times;
    Model *model = static_cast<Model *>(AMI_memory);
    if (model == nullptr || model->samples_per_ui == 0 || wave_size < 0 || (wave == nullptr && wave_size > 0))
        return 0;
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());

    try {
        long span = 2 * model->samples_per_ui;
        std::vector<double> input(wave, wave + wave_size);
        equalise(*model, input.data(), wave, wave_size, model->history.data());

        // keep the last 2 UI of stimulus, which may reach back past this block
        std::vector<double> joined(model->history);
        joined.insert(joined.end(), input.begin(), input.end());
        model->history.assign(joined.end() - span, joined.end());
        return 1;
    } catch (const std::exception &) {
        return 0;
    }
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}
