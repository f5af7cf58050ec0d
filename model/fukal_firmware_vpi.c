/* VPI module that lets the C bring-up routine drive the APB of fukal_cosim */

#define _XOPEN_SOURCE 600

#include <stdint.h>
#include <stdio.h>
#include <string.h>
#include <ucontext.h>

#include <vpi_user.h>

#include "fukal_bringup.h"

/* Bus operations handed to the wrapper, one per $fukal_firmware_step call */
enum operation { OPERATION_NONE = 0, OPERATION_READ = 1, OPERATION_WRITE = 2,
                 OPERATION_WAIT = 3, OPERATION_DONE = 4 };

/* The routine runs on a stack of its own and gives control back to the
 * simulator at every HAL call, so the run stays in one thread and is
 * repeatable. */
static ucontext_t simulator_context, routine_context;
static char routine_stack[256 * 1024];
static struct fukal_config routine_config;
static int routine_active;

static enum operation pending_operation;
static uint32_t pending_address, pending_data, read_data;

static void hand_over(enum operation operation, uint32_t address, uint32_t data)
{
    pending_operation = operation;
    pending_address = address;
    pending_data = data;
    swapcontext(&routine_context, &simulator_context);
}

static uint32_t model_read(void *context, uint32_t offset)
{
    (void)context;
    hand_over(OPERATION_READ, offset, 0);
    return read_data;
}

static void model_write(void *context, uint32_t offset, uint32_t value)
{
    (void)context;
    hand_over(OPERATION_WRITE, offset, value);
}

static void model_wait(void *context, uint32_t microseconds)
{
    (void)context;
    hand_over(OPERATION_WAIT, 0, microseconds);
}

static void routine(void)
{
    static const struct fukal_hal hal = { model_read, model_write, model_wait, NULL };
    enum fukal_result result = fukal_bring_up(&hal, &routine_config);

    routine_active = 0;
    hand_over(OPERATION_DONE, 0, (uint32_t)result);
}

/* argument access */

static vpiHandle argument(vpiHandle arguments)
{
    vpiHandle handle = arguments ? vpi_scan(arguments) : NULL;

    if (!handle) {
        vpi_printf("fukal_firmware: too few arguments\n");
        vpi_control(vpiFinish, 1);
    }
    return handle;
}

static uint32_t get_integer(vpiHandle handle)
{
    s_vpi_value value;

    value.format = vpiIntVal;
    vpi_get_value(handle, &value);
    return (uint32_t)value.value.integer;
}

static void put_integer(vpiHandle handle, uint32_t number)
{
    s_vpi_value value;

    value.format = vpiIntVal;
    value.value.integer = (PLI_INT32)number;
    vpi_put_value(handle, &value, NULL, vpiNoDelay);
}

/* $fukal_firmware_begin(n, icp, auto_recal) */
static PLI_INT32 begin_calltf(PLI_BYTE8 *user_data)
{
    vpiHandle call = vpi_handle(vpiSysTfCall, NULL);
    vpiHandle arguments = vpi_iterate(vpiArgument, call);
    vpiHandle handle;

    (void)user_data;
    if (routine_active) {
        vpi_printf("fukal_firmware: a routine is still running\n");
        vpi_control(vpiFinish, 1);
        return 0;
    }
    if (!(handle = argument(arguments)))
        return 0;
    routine_config.n = get_integer(handle);
    if (!(handle = argument(arguments)))
        return 0;
    routine_config.icp = get_integer(handle);
    if (!(handle = argument(arguments)))
        return 0;
    routine_config.auto_recal = get_integer(handle);
    vpi_free_object(arguments);

    getcontext(&routine_context);
    routine_context.uc_stack.ss_sp = routine_stack;
    routine_context.uc_stack.ss_size = sizeof routine_stack;
    routine_context.uc_link = NULL;
    makecontext(&routine_context, routine, 0);
    routine_active = 1;
    pending_operation = OPERATION_NONE;
    return 0;
}

/* $fukal_firmware_step(read_data, operation, address, data) */
static PLI_INT32 step_calltf(PLI_BYTE8 *user_data)
{
    vpiHandle call = vpi_handle(vpiSysTfCall, NULL);
    vpiHandle arguments = vpi_iterate(vpiArgument, call);
    vpiHandle handles[4];
    int i;

    (void)user_data;
    for (i = 0; i < 4; i++)
        if (!(handles[i] = argument(arguments)))
            return 0;
    vpi_free_object(arguments);

    if (!routine_active) {
        put_integer(handles[1], OPERATION_NONE);
        return 0;
    }
    if (pending_operation == OPERATION_READ)
        read_data = get_integer(handles[0]);
    swapcontext(&simulator_context, &routine_context);
    put_integer(handles[1], pending_operation);
    put_integer(handles[2], pending_address);
    put_integer(handles[3], pending_data);
    return 0;
}

static void register_tasks(void)
{
    s_vpi_systf_data task;

    memset(&task, 0, sizeof task);
    task.type = vpiSysTask;
    task.tfname = "$fukal_firmware_begin";
    task.calltf = begin_calltf;
    vpi_register_systf(&task);

    task.tfname = "$fukal_firmware_step";
    task.calltf = step_calltf;
    vpi_register_systf(&task);
}

void (*vlog_startup_routines[])(void) = { register_tasks, NULL };
