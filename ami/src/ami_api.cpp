// =============================================================================
// ami_api.cpp    exported IBIS-AMI functions
// =============================================================================
#include "ami_model.hpp"

#include <exception>
#include <memory>
#include <new>
#include <string>

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

struct Instance {
    std::unique_ptr<lrx::ami::AmiModel> model;
    std::string message;
    std::string parameters_out;
};

// Messages travel inside a quoted AMI string, so their own quotes go.
std::string error_parameters(const std::string& message)
{
    std::string text = message;
    for (auto& c : text)
        if (c == '"')
            c = '\'';
    return std::string("(") + lrx::ami::model_root() + " (error " + lrx::ami::quoted(text) + "))";
}

}  // namespace

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg)
{
    (void)aggressors;
    Instance* instance = new (std::nothrow) Instance;
    if (!instance)
        return 0;
    if (AMI_memory_handle)
        *AMI_memory_handle = instance;

    long status = 1;
    try {
        instance->model = std::make_unique<lrx::ami::AmiModel>(impulse_matrix, row_size, sample_interval, bit_time,
                                                               AMI_parameters_in);
        instance->message = instance->model->message();
        instance->parameters_out = instance->model->parameters_out();
    } catch (const std::exception& error) {
        instance->model.reset();
        instance->message = std::string(lrx::ami::model_root()) + ": " + error.what();
        instance->parameters_out = error_parameters(error.what());
        status = 0;
    }
    if (msg)
        *msg = instance->message.data();
    if (AMI_parameters_out)
        *AMI_parameters_out = instance->parameters_out.data();
    return status;
}

AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                            void* AMI_memory)
{
    auto* instance = static_cast<Instance*>(AMI_memory);
    if (!instance)
        return 0;
    long status = 1;
    if (!instance->model) {
        instance->parameters_out = error_parameters("AMI_Init did not succeed");
        status = 0;
    } else {
        try {
            instance->model->get_wave(wave, wave_size, clock_times);
            instance->parameters_out = instance->model->parameters_out();
        } catch (const std::exception& error) {
            instance->parameters_out = error_parameters(error.what());
            status = 0;
        }
    }
    if (AMI_parameters_out)
        *AMI_parameters_out = instance->parameters_out.data();
    return status;
}

AMI_EXPORT long AMI_Close(void* AMI_memory)
{
    delete static_cast<Instance*>(AMI_memory);
    return 1;
}
