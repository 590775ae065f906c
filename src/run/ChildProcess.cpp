// ----------------------------------------------------------------------------
// ChildProcess.cpp
// Runs one program without a shell and keeps its output
// ----------------------------------------------------------------------------
#include "run/ChildProcess.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/types.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <cstring>

#include "common/Error.h"

extern char** environ;

namespace tavlo::run {

namespace {

class FileDescriptor {
public:
  explicit FileDescriptor(int descriptor = -1) : descriptor_(descriptor) {}
  FileDescriptor(const FileDescriptor&) = delete;
  FileDescriptor& operator=(const FileDescriptor&) = delete;
  ~FileDescriptor() { close(); }
  int get() const { return descriptor_; }
  void reset(int descriptor) {
    close();
    descriptor_ = descriptor;
  }
  void close() {
    if (descriptor_ >= 0)
      ::close(descriptor_);
    descriptor_ = -1;
  }

private:
  int descriptor_;
};

void makePipe(FileDescriptor& readEnd, FileDescriptor& writeEnd) {
  int ends[2];
  if (pipe2(ends, O_CLOEXEC) != 0)
    throw Error(std::string("pipe failed: ") + std::strerror(errno));
  readEnd.reset(ends[0]);
  writeEnd.reset(ends[1]);
}

void writeAll(int descriptor, const std::string& text, const std::filesystem::path& path) {
  std::size_t done = 0;
  while (done < text.size()) {
    const ssize_t count = write(descriptor, text.data() + done, text.size() - done);
    if (count < 0 && errno == EINTR)
      continue;
    if (count <= 0)
      throw Error("write error on " + path.string() + ": " + std::strerror(errno));
    done += static_cast<std::size_t>(count);
  }
}

// This process's environment with the settings applied, as NAME=VALUE entries
std::vector<std::string> childEnvironment(const EnvironmentSettings& environment) {
  std::vector<std::string> entries;
  for (char** entry = environ; *entry; ++entry) {
    const std::string text = *entry;
    const std::string name = text.substr(0, text.find('='));
    bool replaced = false;
    for (const auto& [setName, value] : environment)
      replaced = replaced || setName == name;
    if (!replaced)
      entries.push_back(text);
  }
  for (const auto& [name, value] : environment) {
    if (name.empty() || name.find('=') != std::string::npos)
      throw Error("runProcess: '" + name + "' is not an environment variable name");
    entries.push_back(name + "=" + value);
  }
  return entries;
}

}  // namespace

ProcessResult runProcess(const std::vector<std::string>& arguments,
                         const std::filesystem::path& workingFolder,
                         const std::filesystem::path& outputFile,
                         const EnvironmentSettings& environment) {
  if (arguments.empty())
    throw Error("runProcess needs a program");
  ProcessResult result;

  // Everything the child needs is prepared before fork
  std::vector<char*> argv;
  for (const auto& argument : arguments)
    argv.push_back(const_cast<char*>(argument.c_str()));
  argv.push_back(nullptr);
  const std::string folder = workingFolder.string();
  const std::vector<std::string> environmentEntries =
      environment.empty() ? std::vector<std::string>() : childEnvironment(environment);
  std::vector<char*> envp;
  for (const auto& entry : environmentEntries)
    envp.push_back(const_cast<char*>(entry.c_str()));
  envp.push_back(nullptr);

  // Every descriptor is close-on-exec, so that no other worker's child holds it open
  FileDescriptor file;
  if (!outputFile.empty()) {
    file.reset(::open(outputFile.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644));
    if (file.get() < 0)
      throw Error("cannot write " + outputFile.string() + ": " + std::strerror(errno));
  }
  FileDescriptor input(::open("/dev/null", O_RDONLY | O_CLOEXEC));
  if (input.get() < 0)
    throw Error(std::string("cannot open /dev/null: ") + std::strerror(errno));
  FileDescriptor outputRead, outputWrite, execRead, execWrite;
  makePipe(outputRead, outputWrite);
  makePipe(execRead, execWrite);

  const auto start = std::chrono::steady_clock::now();
  const pid_t child = fork();
  if (child < 0)
    throw Error(std::string("fork failed: ") + std::strerror(errno));

  // Child: only async-signal-safe calls until exec
  if (child == 0) {
    int failure = 0;
    if (chdir(folder.c_str()) != 0 || dup2(input.get(), 0) < 0 || dup2(outputWrite.get(), 1) < 0 ||
        dup2(outputWrite.get(), 2) < 0) {
      failure = errno;
    } else {
      if (environment.empty())
        execvp(argv[0], argv.data());
      else
        execvpe(argv[0], argv.data(), envp.data());
      failure = errno;
    }
    ssize_t written = write(execWrite.get(), &failure, sizeof failure);
    (void)written;
    _exit(127);
  }

  // Parent: the exec pipe closes at a successful exec and carries errno otherwise
  input.close();
  outputWrite.close();
  execWrite.close();
  int execFailure = 0;
  ssize_t execBytes;
  do {
    execBytes = read(execRead.get(), &execFailure, sizeof execFailure);
  } while (execBytes < 0 && errno == EINTR);
  result.started = execBytes == 0;
  if (!result.started)
    result.startError = arguments[0] + ": " + std::strerror(execFailure);

  // Read until the pipe closes; on a failure here the child is ended before the error goes on
  try {
    char buffer[65536];
    while (true) {
      const ssize_t count = read(outputRead.get(), buffer, sizeof buffer);
      if (count < 0 && errno == EINTR)
        continue;
      if (count < 0)
        throw Error(std::string("read failed: ") + std::strerror(errno));
      if (count == 0)
        break;
      result.output.append(buffer, static_cast<std::size_t>(count));
      if (file.get() >= 0)
        writeAll(file.get(), std::string(buffer, static_cast<std::size_t>(count)), outputFile);
    }
  } catch (...) {
    kill(child, SIGKILL);
    waitpid(child, nullptr, 0);
    throw;
  }
  file.close();

  // Exit status
  int status = 0;
  struct rusage usage {};
  while (wait4(child, &status, 0, &usage) < 0) {
    if (errno != EINTR)
      throw Error(std::string("wait4 failed: ") + std::strerror(errno));
  }
  result.peakMemoryKilobytes = usage.ru_maxrss;
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  if (WIFEXITED(status)) {
    result.exitStatus = WEXITSTATUS(status);
  } else if (WIFSIGNALED(status)) {
    result.signal = WTERMSIG(status);
    result.exitStatus = 128 + result.signal;
  }
  if (!result.started)
    result.exitStatus = -1;
  return result;
}

}  // namespace tavlo::run
