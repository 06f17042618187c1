#include "runner.hpp"

#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstring>
#include <fcntl.h>
#include <spawn.h>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace wd {

namespace {

double now()
{
    using namespace std::chrono;
    return duration<double>(steady_clock::now().time_since_epoch()).count();
}

}  // namespace

ProcessPool::ProcessPool(int jobs) : jobs_(jobs < 1 ? 1 : jobs) {}

ProcessPool::~ProcessPool() { stop_all(); }

bool ProcessPool::full() const { return static_cast<int>(running_.size()) >= jobs_; }

int ProcessPool::start(const ProcessSpec& spec)
{
    if (spec.argv.empty())
        throw std::invalid_argument("a process needs a command");
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addopen(&actions, STDOUT_FILENO, spec.log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, STDOUT_FILENO, STDERR_FILENO);
    posix_spawn_file_actions_addopen(&actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0);
    // ngspice leaves files such as bsim4v5.out where it runs
    if (!spec.folder.empty())
        posix_spawn_file_actions_addchdir_np(&actions, spec.folder.c_str());

    std::vector<std::string> environment;
    for (char** e = environ; *e; ++e)
        if (std::strncmp(*e, "OMP_NUM_THREADS=", 16) != 0)
            environment.emplace_back(*e);
    environment.emplace_back("OMP_NUM_THREADS=1");
    std::vector<char*> envp, argv;
    for (auto& e : environment)
        envp.push_back(e.data());
    envp.push_back(nullptr);
    std::vector<std::string> args = spec.argv;
    for (auto& a : args)
        argv.push_back(a.data());
    argv.push_back(nullptr);

    pid_t pid = 0;
    const int error = posix_spawnp(&pid, argv[0], &actions, nullptr, argv.data(), envp.data());
    posix_spawn_file_actions_destroy(&actions);
    if (error != 0)
        throw std::runtime_error("cannot start " + spec.argv[0] + ": " + std::strerror(error));
    running_.push_back({pid, next_tag_, now()});
    return next_tag_++;
}

int ProcessPool::wait(ProcessResult& result)
{
    if (running_.empty())
        throw std::logic_error("no process to wait for");
    for (;;) {
        int status = 0;
        struct rusage usage {};
        const pid_t pid = wait4(-1, &status, 0, &usage);
        if (pid < 0) {
            if (errno == EINTR)
                continue;
            throw std::runtime_error(std::string("wait4: ") + std::strerror(errno));
        }
        for (auto it = running_.begin(); it != running_.end(); ++it) {
            if (it->pid != pid)
                continue;
            result.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
            result.cpu_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                                 usage.ru_stime.tv_usec * 1e-6;
            result.wall_seconds = now() - it->started;
            const int tag = it->tag;
            running_.erase(it);
            return tag;
        }
    }
}

void ProcessPool::stop_all()
{
    for (const auto& r : running_)
        kill(r.pid, SIGTERM);
    for (const auto& r : running_) {
        int status = 0;
        waitpid(r.pid, &status, 0);
    }
    running_.clear();
}

}  // namespace wd
