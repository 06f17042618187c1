#pragma once

#include <string>
#include <vector>

namespace wd {

// One child process: its command, the folder it runs in, and the file that takes its
// stdout and stderr
struct ProcessSpec {
    std::vector<std::string> argv;
    std::string folder;
    std::string log;
};

struct ProcessResult {
    int exit_code = -1;       // -1: killed by a signal
    double cpu_seconds = 0;
    double wall_seconds = 0;
};

// Starts processes, at most `jobs` at a time, with OMP_NUM_THREADS=1 added to the
// environment.
class ProcessPool {
public:
    explicit ProcessPool(int jobs);
    ~ProcessPool();

    bool full() const;
    bool idle() const { return running_.empty(); }
    // Starts one process and returns a tag for it
    int start(const ProcessSpec& spec);
    // Waits for any process to end; returns its tag
    int wait(ProcessResult& result);
    // Ends every running process and waits for it
    void stop_all();

private:
    struct Running {
        int pid;
        int tag;
        double started;
    };
    int jobs_;
    int next_tag_ = 0;
    std::vector<Running> running_;
};

}  // namespace wd
